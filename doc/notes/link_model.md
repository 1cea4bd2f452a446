# Link model

The link model gives the far-end differential voltage of the lane bit by bit. It builds the
driver's differential bridge current from pattern-keyed terms that a fit finds on a transistor
run of the serializer-fed driver into 100 ohm, and puts that current through the measured
bridge-to-pad transfer, the pads' output admittance and the channel. The RTL trains on it, the
model_eye rows read it, and the lane bench compares it with the transistor lane. The code is
`donbridge/model.py`, the fit `donbridge/padfit.py`, the pad run `lane.pad_run` (pad_run.md)
and the other block runs `donbridge/train.py`.

## Equations

For tap code n and bits b(k) in {0, 1}, the far end is

    y(t) = L(b0, b1) H(0) + sum over k of [L(b(k-1), b(k)) - L(b(k-2), b(k-1))] s_p(t - kT),
    p = (b(k-2), b(k-1), b(k)),    T = 62.5 ps

- L(b(k-1), b(k)) are four levels of bridge current (A), one for each pair of the bit before
  and the present bit. With the ideal two-tap weights they would be
  I_cell ((32 - n)(2b(k) - 1) - n(2b(k-1) - 1)).
- s_p(t) is the far-end response to a unit step of bridge current at an edge of pattern p. Its
  derivative has the spectrum

      E(f) [(1 - sigma_p) + sigma_p / (1 + j 2 pi f T_s)] exp(-j 2 pi f tau_p) X(f) H(f)

  with E the spectrum of a raised-cosine edge of duration t_e, sigma_p the slow share of the
  edge, T_s the slow part's time constant and tau_p the pattern's delay. 000 and 111 move
  nothing, so six patterns carry delays and slow shares.
- X(f) = 1 / (1 - j 2 pi f C_x Z_b(f)) gives the swing back the charge of C_x, the part of the
  small-signal capacitance at the bridge nets that a full swing does not see. Z_b is the
  driving-point impedance at the bridge nets with 100 ohm across the pads.
- H(f) = N(f) H_line(f). N = T (Y_out + 1/100) is the Norton current at the pads per ampere of
  bridge current, with T the pads' voltage per ampere into the bridge nets with 100 ohm across
  the pads and Y_out the differential output admittance at the pads. H_line is the odd-mode half
  circuit: that current into one pin, 2 Y_out to ground, one line of the channel
  (`channel.exact_line`, the scikit-rf network of the RLGC line that bench/channel.spice is fitted
  to), and 50 ohm with the 200 fF far pad, so H_line = 2 / ((A + B Y_far) 2 Y_out + C + D Y_far).
- The steps are computed by FFT on a 0.98 ps grid over 32 ns. Two zeros go before the first
  bit, so the far end starts at rest at L(0, 0), as the lane starts with main and post low.

The top-node charge that an edge moves, per volt of its own swing, depends on the pattern:

| Pattern | Taps that move | Top-node charge (cell-units a volt) |
|---|---|---|
| 001, 110 | main only | 2n |
| 011, 100 | post only | 64 - 2n |
| 010, 101 | both | 0 |

The model's eye is the lane's own measurement (`measure.check_prbs`, then `measure.eye`) on
y(t), with the lane's 208 PRBS7 bits from state 0x7F, its 32 settling bits, the 0 V threshold
and the same phase grids. In the lane bench it is taken over exactly the bits that the lane
compared, and that figure enters model_error_pct.

## Parameters

| Parameter | Block run |
|---|---|
| T(f), Z_b(f) | static run: a second AC current into the bridge nets (`train.BRIDGE_NETS`), 1 MHz to 200 GHz, with the existing AC current at the pads switched off |
| Y_out(f) | static run: the existing AC current into the pads, with the 100 ohm load taken out |
| L at code 0 | step run: the settled one and zero levels over T at 1 MHz |
| L, tau_p, sigma_p, t_e, T_s, C_x at codes 8 and 12 | pad run, fitted |
| ripple | pad run, die supply over the second fit window at tap code 12 (the lane's own ripple in the lane bench, bridge_current_figure.md) |
| supply sensitivity | static run: AC on the quiet supply at 1 kHz over the static output |

The static run's first AC sweep and its return-loss figures are unchanged. With the T-coil the
bridge nets are the coils' centre taps (ctrp and ctrn in driver_core). Without it they were the
pads themselves, so T was the pads' impedance, N = 1 and Z_b = T.

## Fit

`padfit.fit` takes each window of the pad run (40 bits at the low code and 48 at the top, pad_run.md). A coarse latency from launch to pad comes
first, from the phase at which the pads' difference slices every bit. The fit then moves the
six delays (within half a UI of that latency), six slow shares, t_e, T_s and C_x by least
squares (scipy `least_squares`), and solves the four levels linearly at every trial. The model
of a window holds the six bits before it and the two after it.

The fitted terms are the bridge current itself. The fit passes it through X and T into the pad
run's own 100 ohm, and the far end passes it through X and N into the line. Both use the one
measured T, so no pad-referred term passes through the output network twice.

A fit stops the bench when its window holds fewer than 32 bits or fewer than three edges of any
pattern, when no latency up to 16 UI slices every bit, when the window runs outside the record,
or when the rms error exceeds 5% of the pads' swing. A missing vector in the pad run's or the
bridge sweep's raw file, or an unreadable rusage report, stops it too.

A negative slow share with a time constant of a few ps speeds the edge much as a smaller
capacitance does, and the two fit the pads about equally well. At tt, code 11, the fit with
shares free reached 7.09 mV rms with shares of -0.24 to -0.9 at T_s = 5.8 ps and C_x = 78 fF,
against 7.20 mV rms with shares of 0.24 to 0.37 at T_s = 45 ps and C_x = 319 fF, and both gave
the same far-end eye within 1.3 mV (a scratch analysis of the first tt pad run). The shares are
therefore held at 0 to 0.9 and T_s at 20 to 500 ps, which leaves the speed-up to C_x. Four
starting points (shares 0.02 to 0.5, T_s 25 to 200 ps, C_x 0 to 500 fF) led to the same fit at
both codes on the tt and ss pad runs without the coils (70f3846) and on the ff pad run with them
(e209011). On the tt pad run with the coils they reached the same rms error at code 11 with T_s
from 28 to 32 ps, shares within 1.3 percentage points and levels within 1%, a flat valley where
the post-only shares sit on their bound of 0, and the same fit at code 7.

## Interpolation in the code

Training visits every code from 0 to 12, and the terms are known at codes 0 (levels only), 8
and 12.

- Levels are interpolated linearly between codes 0, 8 and 12, which is exact for linear
  weights.
- Delays, t_e, T_s and C_x are interpolated linearly between 8 and 12 and hold their code-8
  values below it. The delays are taken relative to the mean of the four patterns that move the
  main tap (001, 110, 010, 101), since a common delay does not change the eye. The kit-fed step
  run's edge timing is not used, because kit buffers time the edges otherwise than the
  serializer does.
- The slow share of 010 and 101, which move no top-node charge, is the base of every pattern's
  share, interpolated linearly and held below code 8. What a main-only or post-only pattern has
  above that base is interpolated per unit of its top-node charge (2n or 64 - 2n) and scaled by
  the charge at the code. A main-only edge therefore has the base share alone at code 0, where
  it is the same full edge as 010 and 101, and the post-only part follows 64 - 2n rather than a
  straight line from code 0, which put it 25% low at code 9 when the range ended at 11.

The pad run's codes were 7 and 11 until the tap range reached 12 (tap_range.md). They are now 8
and 12: the span stays four codes, as it was when the fits and the interpolation were checked
against the lane, and it brackets the trained code and the two codes below it whenever training
ends at 10 or above, as it has at every corner. The figures below were taken at 7 and 11.

## Fitted figures

From the train bench at each corner, `make plants` (signoff sim of the train bench with
wire_scale 1 and -j 1) at commit 881c0a9, with the T-coil at each output. The terms are fits of
the schematic's pad run. Levels are totals of the 32 cells, delays relative as the model holds
them.

| Term | tt, code 7 | tt, code 11 | ss, code 7 | ss, code 11 | ff, code 7 | ff, code 11 |
|---|---|---|---|---|---|---|
| L(0,0) (uA) | -2454 | -1337 | -2478 | -1507 | -2525 | -1312 |
| L(0,1) (uA) | 4826 | 4550 | 4886 | 5955 | 4801 | 4551 |
| L(1,0) (uA) | -4834 | -4655 | -4975 | -6774 | -4854 | -4646 |
| L(1,1) (uA) | 2442 | 1339 | 2514 | 1436 | 2494 | 1372 |
| tau 001 / 110 (ps) | 5.0 / -0.4 | 4.7 / -0.3 | 7.1 / -0.7 | 6.6 / -0.6 | 4.0 / -0.1 | 4.1 / 0.0 |
| tau 011 / 100 (ps) | 7.6 / 1.2 | 6.8 / 0.7 | 9.5 / 1.0 | 7.5 / 0.5 | 6.0 / -0.3 | 5.5 / -0.7 |
| tau 010 / 101 (ps) | -3.6 / -1.0 | -2.8 / -1.5 | -5.4 / -1.1 | -4.0 / -2.0 | -2.9 / -1.0 | -2.6 / -1.5 |
| sigma 001 / 110 (%) | 17.4 / 18.3 | 24.2 / 28.7 | 14.5 / 17.5 | 32.4 / 41.2 | 20.0 / 22.9 | 31.9 / 39.4 |
| sigma 011 / 100 (%) | 11.6 / 9.3 | 0.0 / 0.0 | 9.4 / 14.7 | 26.2 / 36.2 | 9.8 / 0.0 | 2.1 / 0.0 |
| sigma 010 / 101 (%) | 15.7 / 14.9 | 15.5 / 13.0 | 16.6 / 14.5 | 37.3 / 34.0 | 16.4 / 15.0 | 18.2 / 15.3 |
| t_e (ps) | 8.7 | 14.1 | 15.8 | 21.8 | 9.6 | 12.9 |
| T_s (ps) | 59 | 30 | 92 | 170 | 38 | 20 |
| C_x (fF) | 157 | 174 | 118 | 143 | 182 | 200 |
| fit rms error (mV) | 5.77 | 6.01 | 7.53 | 7.63 | 4.60 | 4.75 |

The code-0 levels are +-4272 uA at tt, +-4266 uA at ss and +-4395 uA at ff, and T at 1 MHz is
46.6, 45.7 and 46.2 ohm. The rms error is about 2% of the pads' swing and sits almost wholly at
the edges, in glitches of about 10 mV against the edge's direction as the switches turn, which
the terms do not hold and the channel mostly filters. At tt and ff the main-only shares rise
from code 7 to 11 and the post-only shares fall, as the top-node charge does, on a base of about
15%, and at code 11 the post-only shares reach the bound of 0. At ff, code 11, T_s sits on its
lower bound of 20 ps. At ss the code-11 fit trades a longer T_s for larger shares and
transition levels, which its code-7 fit does not, and the interpolation carries both.

## Agreement with the lane

The lane bench (`python -m donbridge.train --lane`) repeats the block runs, the pad run and the
training, and then runs the whole transistor lane at the trained codes. Each row is
`signoff sim signoff/tx.toml lane --corner C --at wire_scale=W -j 1` at commit 881c0a9, on the
driver with the T-coil at each output. The lane figures are the schematic's, the others the
model's.

| Corner | Trained codes | Bits compared | Lane eye (schematic) | Model eye, same bits | model_error_pct |
|---|---|---|---|---|---|
| tt | 32, 11 | 142 | 73.9 mV | 76.2 mV | 3.1% |
| ss | 50, 11 | 142 | 66.7 mV | 67.7 mV | 1.6% |
| ff | 17, 11 | 143 | 75.9 mV | 77.5 mV | 2.2% |
| ss, wire loads x2 | 50, 11 | 142 | 58.0 mV | 60.6 mV | 4.5% |

Every lane matched all its compared bits. The model stays optimistic, by 1.0 to 2.6 mV. At ss
with doubled wire loads the pad fit found t_e of 15.8 and 21.6 ps, T_s of 95 and 177 ps and C_x
of 116 and 143 fF at codes 7 and 11, with rms errors of 7.9 and 7.6 mV.

After the calibration comparator and its replica joined the lane (merge commit e209011), the
same lane benches gave 3.2% at tt (model 76.2 mV, lane 73.9 mV), 1.6% at ss (67.7 and 66.7 mV),
2.2% at ff (77.5 and 75.9 mV) and 4.5% at ss with doubled wire loads (60.6 and 58.0 mV), over
the same bit counts and at the same trained codes. `make plants` at e209011 fitted every term
within 21 uA, 0.03 ps, 0.5 percentage points of share, 1.5 ps of T_s and 1.2 fF of the table
above, and gave model eyes of 76.2, 67.7 and 77.5 mV. Its pad runs took 220, 236 and 269 CPU
seconds, and the lane benches' 220, 248, 272 and 250 at tt, ss, ff and ss with doubled wire
loads.

The model eyes of the train bench at the trained codes are 76.2, 67.7 and 77.5 mV at tt, ss and
ff, and the estimates at 1e-12 are 74.8, 66.5 and 76.0 mV (model, 300 fs rms random jitter and
the measured ripple). Over the codes the model's eye rises to code 11 at every corner
(tt: -28.4 mV at code 0, 51.9 at 8, 59.7 at 9, 68.0 at 10, 76.2 at 11), so training picks the top
code. The earlier model, which took the coil's pad admittance as G + j 2 pi f C, picked code 10
at tt in the coil's first lane run (0e5be5f), where the lane gave 66.6 mV (tcoil.md).

With replica_fins applied to a scratch copy of 881c0a9 (`git apply
tests/faults/replica_fins.patch`, `make netlist`, the train bench at tt), the unit-cell current
fell to 32.7 uA and model_eye to 18.6 mV, below the 30 mV of the row, and the estimate at 1e-12
to 18.6 mV. Its pad fits held (2.6 and 2.5 mV rms). The same check at ef7a147, after the merge
with the calibration comparator, gave the same 18.6 mV.

### Before the T-coil

The same runs at commit 70f3846, on the driver without the coils, gave these figures.

| Corner | Trained codes | Bits compared | Lane eye (schematic) | Model eye, same bits | model_error_pct |
|---|---|---|---|---|---|
| tt | 32, 11 | 142 | 59.6 mV | 63.1 mV | 5.8% |
| ss | 50, 11 | 142 | 52.9 mV | 55.4 mV | 4.6% |
| ff | 17, 11 | 143 | 61.9 mV | 63.7 mV | 2.9% |
| ss, wire loads x2 | 50, 11 | 142 | 44.4 mV | 47.2 mV | 6.2% |

Their fits had a base slow share of about 31% and C_x of 200 to 350 fF. The train benches of
`make plants` at 70f3846 gave model eyes of 63.1, 55.4 and 63.7 mV at tt, ss and ff. With replica_fins applied to a scratch copy of
70f3846, the unit-cell current fell to 35.0 uA and model_eye to 14.2 mV.

In a scratch analysis of the tt lane at 70f3846, the model's pads, through the line in place of
the 100 ohm, follow the lane's own pads within 8.1 mV rms, and the mid-bit means of each level
key agree within 2.3 mV. Most of the difference is in the glitches at the edges named above.

## Attempts on the agreement

| Attempt | Commit | What changed | Model | Lane | model_error_pct |
|---|---|---|---|---|---|
| 1 | b892bb1 | the model with the measured output admittance and its fitted capacitance scale, first run against the lane | 74.4 mV | 14.2 mV | 424% |
| 2 | a94a8df | the driver's vbp replica on vddb with 16 pF of decap, and the lane started from the serializer's reset state | 81.0 mV | 41.5 mV | 95% |
| 3 | efe1baa | the serializer's select stacks are two high, so main and post carry no pulses shorter than 50 ps at ss | 81.0 mV | 59.4 mV | 36% |
| 4 | 70f3846 | the model's bridge current from pattern-keyed levels, delays and slow parts fitted on the pad run | 63.1 mV | 59.6 mV | 5.8% |
| 5 | 881c0a9 | the T-coil at each output, its transfer from the bridge current to the pads in the model | 76.2 mV | 73.9 mV | 3.1% |

All are tt lanes. The first three closed the gap from the lane's side by removing lane faults
that the model rightly did not hold. The fourth changed the model. The old model took its pulse
from a kit-fed tap-0 step and linear main and post weights, so it held neither the levels and
edge timing that depend on the bit pattern at tap code 11 nor the slow part of the edges.

## CPU time

The pad run (`pad_run_cpu_s`: the serializer runs for launch timing and reset, the operating
point and the transient) took these CPU seconds at 881c0a9, with the T-coil.

| Bench | tt | ss | ff | ss, wire loads x2 |
|---|---|---|---|---|
| train (make plants) | 271 | 249 | 230 | |
| lane | 277 | 263 | 233 | 223 |

That is 3.7 to 4.6 CPU minutes a corner, against the 2 to 4 planned. With the ngspice runs of
the other block runs, the train benches took 535, 291 and 310 CPU seconds at tt, ss and ff,
against about 50 before the pad run. At tt, and at ff in the train bench, the static run's first
operating point (without the 1 Tohm shunt) fails with the coils and the run goes on to its
second set of options (solver_retries 1 and 3). The failing start fails in the same way without
the bridge's AC source (a scratch run of the tt static deck, 38460 Newton iterations either
way). The lane benches took 4.2, 2.6, 2.7 and 2.6 CPU seconds a simulated bit over 208 bits
(1.5 at tt before the pad run). The two fits add about 20 CPU seconds of Python. All of these
were taken with up to eight ngspice runs sharing the machine's eight cores. Without the coils
the same tt pad run took 209 and 249 CPU seconds in two benches.

## Calibration plant

The train bench writes the plant file for the RTL. Its replica is the 1 kohm calibration replica
swept at ical on every code of tc, and its comparator offset and decision delay are those of
zq_comp, measured by the train bench's own runs at the same corner (calibration.md). Its
common-mode recovery time is the one that the cmfb bench measured at ss, stated in train.py.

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

## What the model leaves out

- The glitches at each edge as the switches turn, which make up most of the pad fit's error.
- The bridge current's slow variation with the pattern beyond the slow part's T_s. In the
  driver's own PRBS run the UI averages of the vddb current still vary by up to 12% at tt.
- Random serializer jitter and supply-induced delay. The pad run is fed by the serializer, so
  its systematic edge timing is in the delays.
- Terms between codes 8 and 12 other than by interpolation, and below code 8 any delay or time
  constant other than code 8's.

## Earlier failure: the step run at ss with doubled wire loads

The first sign-off attempt's lane at ss with wire_scale 2 stopped in the train bench with "the
fitting window runs outside the step record": four zero bits between the falling and the rising
edge of the step run left 250 ps, and the falling edge crossed half height too late for the
fitting window of that time. The step run has had eight zero bits since 5542e8d. It now gives
the model only its code-0 levels.
