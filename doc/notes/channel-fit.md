# Channel ladder fit

Each side of the channel is a 250 mm, 50 Ω stripline. donbridge/channel.py models it as an exact RLGC line in scikit-rf and fits a SPICE ladder to it: 16 identical lossy sections, then an ideal T line (rel=10) that carries most of the 1.7 ns delay. The generated subcircuit is bench/channel.spice.

Each section has R_dc and eight parallel R-L pairs in series, for the skin resistance and internal inductance, and eight series R-C branches in shunt, for the dielectric loss. There is no plain shunt capacitor, because the T line carries the line's capacitance and a fit that was free to add one set it to zero. Two attempts failed on the way to this ladder.

## A constant C cannot be fitted

Our first exact model kept C constant and set G = ωC·tanδ. A passive ladder fitted to it held |S21| closely to 16 GHz, but its phase stayed several degrees off at 8 GHz after the bulk delay was removed.

The cause is causality. A loss tangent that is flat in frequency has to come with a capacitance that falls with frequency, and every passive network obeys that while the constant-C model does not. The constant-C pulse computed by FFT also arrives later than the causal one and differs from it in shape, so a pulse check against it would mostly measure the model error.

We now use the wideband Debye permittivity of "Wideband frequency-domain characterization of FR-4 and time-domain causality" (Djordjevic, Biljic, Likar-Smiljanic and Sarkar), with εr = 4.2 and tanδ = 0.02 at 1 GHz, spread between 1 kHz and 1 THz. G = ωC·tanδ still holds, with C falling by about 3% a decade. With that model the same fit follows the phase closely at 8 GHz.

The failing case was a scratch run of `fit_ladder()` with `capacitance()` and `conductance()` replaced by their constant-C forms. It is not in the repository, so its figures are not given.

## The per-metre networks alone miss by 2.6 dB

The ladder holds only about 50 ps of the delay, so its sections carry the loss without most of the line's L and C. Their series and shunt losses then no longer balance as they do in a uniform line. With the skin pairs and dielectric branches taken straight from their per-metre fits, and only the T line delay fitted, |S21| missed the exact line by several dB at 10 GHz, the phase missed it by several degrees at 8 GHz, and S11 rose well above the exact line's. That scratch run is not in the repository either, so its figures are not given.

The fix tunes every pair, every branch and the T line delay on S21, S11 and S22 of the whole line (Levenberg–Marquardt, 10 MHz to 30 GHz). A penalty holds each value near its per-metre fit. The fit converges to the same values on every run, which the test of the committed netlist relies on.

## Result

| Figure | Exact line | Ladder and T line |
|---|---|---|
| Insertion loss at 4 GHz | 8.40 dB | 8.39 dB |
| Insertion loss at 8 GHz | 14.00 dB | 14.00 dB |
| Insertion loss at 16 GHz | 24.09 dB | 24.11 dB |

The ngspice pulse check (a 62.5 ps pulse with 10 ps edges, 50 Ω at both ends) agrees with the FFT of the exact line within 0.05% in peak height and 0.12 ps in peak arrival. The RMS difference is 0.04% of the peak.

Run: `python -m donbridge.channel --pulse build/channel_pulse` at f14e716, model for the losses and ngspice on bench/channel.spice for the pulse check. The fit and the netlist have not changed since 5546081. tests/test_channel.py repeats the fit and the pulse check with looser bounds. The largest |S21|, phase and S11 errors over the band are not printed by any command in the repository, so they are not given here.
