# Linear-range attempts

The specification asks that Cf and the feedback tail be sized so that a
full-scale event (250,000 e) plus 1 nA of leakage stays in the feedback's
linear range. The `linear_range` row in `signoff/dowsefe.toml` judges the
figure `linear.gm_ratio_pct` of `benches/linear.sp`: the incremental
transconductance of the pair at the full-scale excursion of `pre_hi`, in % of
its value at rest, with 1 nA. It must be at least 84%, the slope of a tanh
pair that carries 40% of its current. This page records three attempts at the
row. Each attempt is a patch against the product in this folder, whose first
lines say that it is a recorded attempt. No attempt is part of the product.
Every figure below comes from a schematic run of `signoff sim` on the bench
and corner named.

## 1. The product and why the row is hard

The pair runs in weak inversion with a diode on each source, so it behaves as
a tanh pair whose scale (the voltage that takes it from balance to 76% of its
tail) is about 4 nVt, 140 mV at tt. The low-pass mirror copies the current of
the `pre_hi` side into `in`, so with 1 nA of leakage the pair rests with a
difference current of I_L, half of I_K = 2 nA. The full-scale step of 131 mV at
tt then moves the pair from 50% to about 90% of its tail. A tanh pair that
starts at 50% keeps 84% of its rest slope only up to 61%, which needs a step of
about 0.16 times its scale: six times less drive, or a six times wider pair.

The `in`-side current at rest (0.5 nA) is also the part of the tail whose noise
reaches `in`. Moving the rest point towards balance, or raising I_K, widens
the range but raises the ENC, which at ss_hot is within 1 e of the 225 e that
this work allows. The table below gives the product's figures (bench linear).

| Corner | Excursion (mV) | Slope at rest (nS) | gm_ratio_pct |
|---|---|---|---|
| tt | 131.1 | 5.80 | 25.1 |
| ss_cold | 115.8 | 7.64 | 21.5 |
| ss_hot | 115.5 | 4.47 | 37.2 |
| ff_hot | 149.5 | 4.95 | 27.4 |

The bench also prints `gm_span_min_pct` and `gm_span_max_pct`, the lowest and
highest slope over the whole excursion against rest, because a ratio of the two
ends misses a dip between offset pairs. In every run below the slope falls
monotonically, so the lowest equals `gm_ratio_pct` and the highest is 100%.

The costs of each attempt are compared with the product in the table below
(1 nA channel; ranges give the 0 nA and 1 nA channels).

| Figure (bench, corner) | Product | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| gm_ratio_pct (linear, tt) | 25.1 | 55.9 | 48.6 | 94.3 |
| gm_ratio_pct (linear, ss_cold) | 21.5 | 52.8 | 36.0 | 96.2 |
| ENC, e rms (noise, tt) | 196.0 | 226.4 | 199.1 | 196.3 |
| ENC, e rms (noise, ss_hot) | 224.0 | 258.5 | 227.9 | 224.4 |
| Gain, mV/fC (pulses, tt) | 10.23 to 10.32 | 10.06 to 10.12 | 10.20 to 10.28 | 10.15 to 10.17 |
| Gain, mV/fC (pulses, ss_cold) | 9.04 to 9.14 | 9.01 to 9.07 | 9.04 to 9.14 | 8.97 to 9.00 |
| Peaking, us (pulses, tt) | 1.07 | 1.12 | 1.08 to 1.09 | 1.06 |
| Recovery, us (pulses, tt) | 6.08 to 6.20 | 5.97 to 6.02 | 6.25 to 6.34 | 6.08 to 6.10 |
| Recovery, us (pulses, ss_cold) | 7.41 to 7.57 | 7.22 to 7.30 | 7.45 to 7.71 | 7.38 to 7.41 |
| PZ residual, % FS (pulses, ss_cold) | 0.47 to 0.56 | 0.33 to 0.40 | 0.61 to 0.62 | 0.14 to 0.19 |
| M4 margin over V_dsat, V (pulses, ss_cold) | 0.113 | 0.161 | 0.074 | 0.197 |
| Power, uW (power, tt) | 171.0 | 171.0 | 171.2 | 171.0 |
| Area added | | 7,560 um2 MIM | about 190 unit devices | 1,290 um2 MIM |

## 2. Attempt 1: a larger Cf (`1-larger-cf.patch`)

Cf is doubled to 0.62 pF, which halves the excursion of `pre_hi`. The gain is
kept by doubling C1 to 30 pF (18 units of C2) and halving R1 so that R1 C1
stays. C1/Cf is unchanged, so the replica keeps its 46 units. This is a change
of `csa_preamp` and `crrc_shaper` inside the patch only.

The figure rises to 55.9% at tt and 52.8% at ss_cold (linear), close to a tanh
pair driven by half the step. The ENC rises to 226.4 e at tt and 258.5 e at
ss_hot (noise), beyond the specification's 250 e. The preamp's series noise
grows with the capacitance on `in` (pre_M2 from 52 to 75 e at tt) and R1's
share grows with Cf against the square root of C1 (55 to 74 e). The pulses
hold at tt and ss_cold, with peaking 4% longer. The extra C1 adds about
7,400 um2 of MIM to the 9,500 um2 of the design. Power is unchanged.

A second sizing (`1-larger-cf-halved-c2.patch`) keeps C1 at 15 pF, halves C2,
doubles R2 and halves the replica to 23 units for the new C1/Cf. It gives
55.6% (tt) and 52.5% (ss_cold), and R1's share doubles (107 e at tt), so the
ENC is 243.4 e at tt and 278.4 e at ss_hot.

Meeting the row this way needs Cf near 1.9 pF. By the two runs the ENC would
then be far above the limit, and C1 would need about 90 pF to hold R1's share.
Not adopted.

## 3. Attempt 2: an offset doublet (`2-offset-doublet.patch`)

The pair is split into two pairs of one tail unit each, offset in opposite
directions by a W/L ratio of 16 on the device and its diode (W=8 L=0.5 against
W=2 L=2), so their slopes add to a flatter curve (multi-tanh). The replica
copies both pairs with 46 units each, and its tail is split in two halves of
46 units.

The figure is 48.6% at tt and 36.0% at ss_cold (linear). A W/L ratio of 4
(W=4 L=1) gave 35.4% and 26.8%. In a tanh model with the bench's rest point
no doublet gets much above 45%, and three pairs with offsets within 1.4 scales
reach 58%. The doublet flattens the slope around balance, while with 1 nA the
pair works far from balance. The ENC is
199.1 e at tt and 227.9 e at ss_hot (noise), above 225 e, because each half
tail now reaches `in` in a larger share (tail M3 from 52 to 65 e at ss_hot).
The wide vref_pre-side devices of the first pair lift its tail and M4's
source, so M4's margin at ss_cold falls to 0.074 V (pulses).
Power is unchanged, and the replica gains about 190 unit devices. Not adopted.

## 4. Attempt 3: an attenuated drive (`3-attenuated-gate.patch`)

The gates of the pair device on `pre_hi` and of its replica units move to a
node `pg` that is fed from `pre_hi` through a capacitive divider (CA 0.4 pF
over CB 2.2 pF, MIM), so the pair sees about 1/6 of the step. An off pfet_01v8
(gate and well on `pre_hi`) is the DC path that keeps `pg` at the DC level of
`pre_hi`, with a resistance of 0.1 to 1 TOhm. The divider adds no noise in the
band, and the replica sees the same `pg`, so the PZ cancellation still tracks.

The figure is 94.3% at tt and 96.2% at ss_cold (linear), and the slope at rest
falls from 5.80 to 0.97 nS, so the feedback's decay time grows from about 55
to 320 us at tt. The ENC is 196.3 e at tt and 224.4 e at ss_hot (noise). INL is
0.02 to 0.03% at tt and 0.07 to 0.09% at ss_cold (inl). The PZ residual falls
to 0.08 to 0.10% at tt (pulses), and the leakage gain change to 0.22% at ss_hot
(leakage). M4's margin at ss_cold grows to 0.197 V. Power is unchanged, and the
divider adds 1,290 um2 of MIM.

The DC path is what fails. `pg` starts wherever the divider leaves it, and the
off device needs seconds to move it: the startup bench at tt and at ss_cold
ends with `out` still outside its band, so the startup rows are lost. The
stability bench reads no preamp margin at tt, because the path's pole near
0.1 Hz makes the return ratio not real at the bench's first frequency (phase
-47 deg). A faster linear path does not help. Over one pulse the path sees
about 110 mV, and to leak under 10% of the divider's charge in 320 us its time
constant must be about 16 ms or more, while start-up must settle in a few
milliseconds from errors of hundreds of millivolts. A diode-like path that is
fast for large errors leaves, by estimate, 0.2 to 0.3 V on CA after 5 ms,
which moves `pre_hi` by as much and takes the preamp out of its range. The
current of such devices also spreads widely over the corners: an off
pfet_01v8_lvt measures 0.3 TOhm at tt and 1.1 GOhm at ff_hot (op). The attempt
would need a reset of `pg` to `pre_hi` while the bias starts, which needs an
enable and a power-on condition in `krum_fb`. Not adopted.

## 5. The adopted route: attempt 3 with a defined DC path

Attempt 3's divider is kept (CA W14 L14, 0.40 pF, over CB W33 L33, 2.2 pF,
with the gates' 0.29 pF on `pg`), and the off pfet is replaced by a defined
DC path and a start-up clamp, all inside krum_fb:

- a pfet_01v8 W0.5 L8 (M22) from `pre_hi` to `pg` at V_DS = 0, its gate
  `hold` set by ten copies of itself (M23) diode-connected from `pre_hi`
  and sunk by four W0.5 L20 nfets in series on `ik` (about 25 pA, 2.5 pA a
  copy), so its resistance is about n Vt over 2.5 pA; its drain, with the
  clamp's, is `pg`'s only junction and sits in the `pre_hi` well;
- a clamp, a pfet_01v8 W0.42 L0.35 (M28) from `pg` to `pre_hi` with its local
  inverter, which shorts the divider while bias_gen's new output `clamp` is
  high: an `ik`-unit current charges a 6 pF ramp capacitor from `en`'s rise,
  and three stages trip at about 1 V, 4.5 to 6 ms later; `en` low resets it.

The figures below come from the clean-clone CI run of commit b0e058f (drawn
core extracted, the other blocks from their schematics, every corner).

| Figure (bench) | tt | ss_cold | ss_hot | ff_hot | ff_rc_high |
|---|---|---|---|---|---|
| gm_ratio_pct (linear) | 91.2 | 91.0 | 92.9 | 92.4 | 93.8 |
| pg's share of a fast step (stability) | 0.133 | 0.131 | 0.136 | 0.130 | 0.137 |
| pg's time constant, ms (stability) | 15.4 | 10.7 | 20.9 | 16.8 | 20.7 |
| resistance pg to pre_hi, GOhm (stability) | 5.10 | 3.12 | 6.29 | 6.22 | 6.26 |
| pg against pre_hi at DC (stability) | 1.0005 | 1.0006 | 1.0003 | 1.0003 | 1.0003 |
| clamp's release after en, ms (startup) | 5.36 | 5.95 | 5.19 | 4.48 | 4.48 |
| pre_hi at the release less its end value, mV (startup) | 0.09 | 0.04 | 0.16 | 0.09 | 0.13 |
| pm_preamp, deg (stability) | 83.9 | 82.9 | 83.6 | 84.5 | 84.8 |
| pm_leak, deg (stability) | 130.8 | 128.0 | 131.7 | 132.3 | 134.8 |
| ENC, e rms (noise) | 197.5 | 194.6 | 215.2 | 203.3 | 225.6 |
| INL, % FS (inl) | 0.54 | 0.31 | 0.09 | 0.86 | 0.02 |
| PZ residual, % FS (pulses) | 0.08 | 0.10 | 0.06 | 0.08 | 0.08 |

The DC ratio above 1 by 0.03 to 0.06% says that nothing but the resistor
sets `pg`'s level: leakage to any other node would pull it under 1. The
leakage loop keeps 128 degrees or more now that the feedback's decay
(about 390 us) nears the low-pass's. The INL rises from the product's 0.37%
to 0.54% at tt and 0.86% at ff_hot: the inl bench's nine charges come 40 us
apart, and with the slower decay `pre_hi` probably piles up over them (a guess:
the inl bench does not save `pre_hi`; within the 2%
limit and the 1% stretch row). After a tenfold overload the gain stays low
until `pre_hi` has come down from the supply (0.27 to 0.66 V at the gain's
return, overload bench); the overload bench prints the gain's return
at every corner (README). The divider and the DC path add
21,925 less 16,898, about 5,000 um2, to krum_fb.

## 6. Result

The adopted route meets the row at every corner on the extracted core. Its
first cut, with the clamp as an lvt device, let `pg` follow `pre_hi` to the
supply after an overload (failure 47); the clamp is now a
standard-threshold device. The three attempts above stay recorded as
patches against the product before this route.
