# Link model

The link model gives the far-end differential voltage of the lane bit by bit, from a few figures
that the train bench measures on the transistors at the same corner. The RTL trains on it, the
model_eye rows read it, and the lane bench compares it with the transistor lane. The code is
`donbridge/model.py`, and the block runs that feed it are in `donbridge/train.py`.

## Equations

For tap code n and bits b(k) = +-1,

    y(t) = sum over k of I_cell * w(k) * p(t - kT),    w(k) = (32 - n) * b(k) - n * b(k - 1),    T = 62.5 ps

- p(t) is the far-end difference in volts per ampere for a one-UI pulse of differential current.
  Its spectrum is T sinc(fT) E(f) H(f), with E(f) the spectrum of a raised-cosine edge of
  duration t_e, taken by an inverse FFT on a 0.98 ps grid over 32 ns.
- H(f) is the odd-mode half circuit: the current into one pin, twice the driver's differential
  output admittance Y_out(f) to ground, one line of the channel, and 50 ohm with the 200 fF far
  pad. With the line's ABCD matrix, H = 2 / ((A + B Y_far) 2 Y_out + C + D Y_far).
- The line is `channel.exact_line`, the scikit-rf network of the same RLGC line that the deck's
  ladder (bench/channel.spice) is fitted to.
- Y_out(f) = G(f) + j 2 pi f k C(f). G and C come from the measured AC impedance at the pads
  (interpolated on log f, held outside 1 MHz to 40 GHz), and k is the share of that small-signal
  capacitance that a full data step sees.
- The bits before the first are 512 zeros, which is the lane's start from rest with main low.

The eye of the model is the lane's own measurement: `measure.check_prbs` and then `measure.eye`
on y(t), with the lane's 208 PRBS7 bits from state 0x7F, its 32 settling bits, the 0 V threshold
and the same phase grids. In the train bench the compared bits are those that the model's own
latency leaves (bits 32 to 179). In the lane bench the model's eye is taken over exactly the
bits that the lane compared, and that figure enters model_error_pct.

## Parameters

Every parameter comes from a block run of the train bench at the corner. A missing or garbled
value stops the bench with an error. The tt values below are from the `make plants` run listed
under Figures.

| Parameter | tt | Block run |
|---|---|---|
| I_cell | 133.5 uA | static run: differential output at data 1 over the measured impedance at 1 MHz, over 32 |
| G(f), C(f) | 100.3 ohm at 1 MHz, 86.4 ohm and 408 fF at 8 GHz | static run: AC current into the pads with the 100 ohm load, which is then taken out |
| t_e | 4.5 ps rising, 5.0 ps falling | step run: fit of the pad step into 100 ohm through Y_out (rms error 2.2%) |
| k | 0.60 | step run, fitted with t_e |
| ripple | 6.2 mVpp | PRBS runs at tap codes 0 and 11, the larger of the two |
| supply sensitivity | 0.057 %/mV | static run: AC on the quiet supply at 1 kHz over the static output |

The static and step runs use the driver with its pads, the package and decap, and 100 ohm
between the pads, at the trim code that calibration reaches. The PRBS runs drive 48 bits of
PRBS7 on main and post from kit buffers and measure the die supply and the vddb current over
bits 8 to 47. The transients run under KLU and are repeated with SPARSE if KLU fails.

The small-signal capacitance at the operating point is more than a full swing sees, and with C
alone the modelled pad step stays slower than the simulated one even for an ideal current edge.
The step fit therefore scales C by k and fits t_e with it, which leaves an rms error of 2.2% at tt.

## Calibration plant

The train bench writes the plant file for the RTL. Two of its parts are not drawn yet:

- The 1 kohm calibration replica is not drawn. The train bench sweeps the drawn 10 kohm vcmref
  replica (zq_replica) on every code with ical / 10 = 35 uA into it, which puts rep at the common
  mode, and divides its resistance by ten for the comparison with the 1 kohm rext at 350 uA.
- zq_comp is not built. The comparator offset is 0, the decision delay is a stated 400 ps, and
  the replica settle time a stated 2 ns (ten time constants of 1 kohm with a 200 fF pad on rext).

## Ripple and jitter at 1e-12

`train.eye_1e12_mv` is an estimate from the model, with 300 fs rms random jitter and the measured
ripple. At every phase of the eye's grid each sample is moved against its decision by

- a bounded supply term, |s| * ripple / 2 * |y|, since the die supply can sit half its
  peak-to-peak away from the level at which the cell current was measured, and every level scales
  with the measured supply sensitivity s of the output, and
- a Gaussian jitter term, Q * 300 fs * |dy/dt|, with Q = 7.03 for 1e-12.

The worst one and the worst zero set the height at each phase, and the best phase is kept.
Supply-induced delay is not included. ngspice adds no device noise in a transient, so the
estimate holds no amplitude noise beyond these two terms.

## Figures

The block runs and the model at each corner, from `make plants` (signoff sim of the train bench
with wire_scale 1) at commit a94a8df, on the driver with its vbp replica on vddb. Model figures
are marked (model), the rest come from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim code (RTL on the model) | 32 | 50 | 17 |
| tap code (RTL on the model) | 11 | 11 | 11 |
| model eye at the trained codes (model) | 81.0 mV | 78.0 mV | 84.5 mV |
| model eye width (model) | 0.83 UI | 0.83 UI | 0.83 UI |
| eye at 1e-12 (model estimate) | 79.1 mV | 76.6 mV | 82.0 mV |
| unit-cell current | 133.5 uA | 133.3 uA | 137.4 uA |
| current edge t_e, rise / fall | 4.5 / 5.0 ps | 12.0 / 13.0 ps | 2.0 / 3.0 ps |
| capacitance scale k | 0.60 | 0.65 | 0.55 |
| differential output impedance at 1 MHz | 100.3 ohm | 96.6 ohm | 98.4 ohm |
| least return loss to 4 GHz | 6.9 dB | 7.2 dB | 6.8 dB |
| least return loss 4 to 8 GHz | 3.2 dB | 3.5 dB | 3.1 dB |
| die ripple, driver PRBS | 6.2 mVpp | 5.3 mVpp | 7.5 mVpp |
| vddb UI-average variation, tap 0 / 11 | 8.1 / 12.0% | 2.5 / 4.7% | 11.7 / 9.5% |
| term-to-replica ratio spread over the codes | 6.3% | 11.4% | 2.7% |
| CPU seconds of the train bench | 219 | 227 | 364 |

The vddb variation here is read with one window phase, from bit 8 of the run, as the lane reads
it. The training trace at tt (both calibration sweeps and the tap search) is in
`img/training_tt.png`, drawn by `python -m donbridge.plots --training` from the lane run below.

## Agreement with the lane

The lane bench (`python -m donbridge.train --lane`) repeats the block runs and the training, and
then runs the whole transistor lane at the trained codes. It was run at tt with
`signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1 -j 1` at commit a94a8df.

| Figure | Lane (schematic) | Model |
|---|---|---|
| trim and tap code | 32 and 11 | |
| bit errors | 0 in 142 bits | |
| eye height | 41.5 mV | 81.0 mV over the same bits |
| eye width | 0.56 UI | 0.83 UI |
| model_error_pct | 95% | |
| vddb UI-average variation | 10.6% | |
| die ripple | 7.9 mVpp | |
| energy | 0.31 pJ/bit | |
| CPU seconds a bit, every run of the bench | 4.5 | |

The model misses the 20% agreement by far. Sampled at each one's best phase, the bits that
repeat the bit before sit where the model puts them (a one after a one averages 51.8 mV in the
lane and 50.0 mV in the model), but the bits after a transition spread much further in the lane
(a one after a zero from 15.6 to 63.0 mV, against 38.4 to 57.1 mV in the model). The lane's
edges therefore arrive with a data-dependent timing that the model, fed by kit buffers on main
and post, does not hold. The serializer's share of it is not yet traced. This comparison is a
scratch analysis of the lane_waves.npz of the run above.

An earlier tt lane at b892bb1, before the vbp replica moved to vddb, gave 14.2 mV and 1 error at
trim 32 and tap 10, with the vddb current falling from about 3.7 to 1.6 mA over the run. The
present lane shows no such fall.

## Attempts on the agreement

The row model_agreement (at most 20%) is not met. Three recorded lane runs at tt, each with the
model's eye over the lane's own compared bits, tracked it while the lane and the model were
repaired. All three are `signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1 -j 1`.

| Attempt | Commit | What changed | Model | Lane | model_error_pct |
|---|---|---|---|---|---|
| 1 | b892bb1 | the model with the measured output admittance and its fitted capacitance scale, first run against the lane | 74.4 mV | 14.2 mV | 424% |
| 2 | a94a8df | the driver's vbp replica on vddb with 16 pF of decap, and the lane started from the serializer's reset state | 81.0 mV | 41.5 mV | 95% |
| 3 | efe1baa | the serializer's select stacks are two high, so main and post carry no pulses shorter than 50 ps at ss | 81.0 mV | 59.4 mV | 36% |

donbridge/model.py has not changed since attempt 1 (its model eye moved with the driver's
measured figures). Each step closed the gap from the lane's side,
by removing a lane fault that the model rightly did not hold. What is left, 36% at tt (and 36%
at ff, model 84.5 mV and lane 62.0 mV at efe1baa), is the data-dependent timing of the edges
described above, with the bridge current variation, which the model leaves out. The next step is
a model pulse taken from the driver driven by the serializer's own outputs, not by kit buffers.

## What the model leaves out

- The bridge current is held at I_cell. In the driver's own PRBS run the UI averages of the vddb
  current still vary by up to 12% at tt.
- Serializer jitter, mux mismatch, predriver duty-cycle error and supply-induced delay, which
  the lane comparison above points to.
- The frequency dependence of k: one scale serves every frequency.

## The step run at ss with doubled wire loads

The first sign-off attempt's lane at ss with wire_scale 2 stopped in the train bench with "the
fitting window runs outside the step record": four zero bits between the falling and the rising
edge of the step run left 250 ps, and with the predriver delay of that point the falling edge
crossed half height too late for the window of -40 to +80 ps around it. The step run now has
eight zero bits (5542e8d). The train bench at ss with wire_scale 2 then fitted both edges
(21.5 and 20.5 ps, rms error 1.5%), and the tt figures did not move (model eye 81.0 mV).
