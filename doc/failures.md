# Design failures

Each entry gives what was seen, its cause and the fix. Figures name the bench
and corner that showed them; all are schematic runs.

## 1. Low-pass capacitor wired by its drain

The first scratch cut of `krum_fb` showed `lp` following the pair within a
microsecond of a charge, and a PZ residual near 5% of full scale. The MOS
capacitors on `lp` had their drain, not their gate, on `lp`, so the low-pass
had no capacitor and M11 fed back at once. Fix: gate on `lp`, source, drain
and body on vss.

## 2. PZ replica made of wide single devices

A replica drawn as single devices 50 times the width of the 0.42 um pair
needed a mirror gain 18% above C1/Cf to cancel the tail, because the narrow
unit and the wide copy differ in threshold and slope. Fix: the pair unit is
W=1 L=1, and the replica is 50 copies of it (`mult=50`), so C1/Cf sits in a
device count. A kit device given only `mult=` in hand-written SPICE is not
multiplied (ngspice needs `m=`); the xschem symbols write both.

## 3. Bias lines carried their own noise into the signal path

The first channel gave an ENC of 475 e rms at tt (noise bench). The
contributions showed the unit diodes of `nb` and `pb`, and the `ik` mirror,
ahead of the sensor's shot noise: bias noise modulated the preamp sink, the
load sources and the pair's tail. Fix: RC low-pass filters (MOS resistors of
some MOhm, about 9 pF) on `nb`, `pb`, `ncas` and `pcas` in `bias_gen`; the
preamp sink biased from its own replica through a filter; 6 pF on `ik` in
`krum_fb`. ENC went to 237 e rms (noise bench, tt).

## 4. Preamp sink in triode

With `ncas` 0.25 V above the sink replica, the sink (W/L 1, 0.45 V overdrive)
sat at 0.29 V and worked as a resistor, so noise on `ncas` reached the input
(noise bench, tt: 432 e rms). Fix: `ncas` 0.5 V above the replica.

## 5. Pair tail squeezed by a low reference

`vref_pre` at 0.75 V left the pair's tail 76 mV, so the main tail carried less
than its replica and the PZ replica over-compensated: recovery 14 to 17 us,
PZ residual 2.7 to 3.3% (pulses, tt). Fix: `vref_pre` raised to about 0.9 V
(tail 0.24 V); recovery 6.7 us, residual 1.2%.

## 6. Latch at ss_cold: the low-pass mirror stack did not fit in 1.62 V

At ss_cold the channel sat with `in` at 0.37 V, `pre_hi` at the rail and the
cascode off (pulses, ss_cold: no events). Two long pfet_01v8_lvt diodes on the
mirror side needed 1.2 V at -40 C, so M4 and the tail went into triode, the
tail fell to 1.6 nA and the feedback could not source more than the leakage.
Fix: the mirror's degeneration diodes are wide and short (W=10 L=0.5), the
mirror devices W=2 L=1, and `vref_pre` 40 mV higher; the channel then works at
ss_cold. The same check found pfet_01v8 W=0.42 L=20, whose ss model bin fails
BSIM4's parameter check (Pclm < 0); those filter devices are W=0.5.

## 7. Noise deck without data

The first noise deck stopped with "no data saved for Noise analysis": a
`.save` line keeps the noise vectors out, and the noise analysis needs an
input source with an AC value. Fix: no `.save` in the noise deck, and a
separate AC source as the analysis' input.

## 8. Preamp loop opened at Cf alone

Opening only `cf` left the pair's path closed, and the return ratio showed a
peak of 43 dB at 1 MHz with the phase passing 180 degrees, which says nothing
about the real loop. Fix: the pair and its replica hang on the `cf` side of
the split, so one opening cuts both feedback paths, and the return ratio is
taken by voltage and current injection together.

## 9. Phase margin 360 degrees off

The stability bench printed -280 degrees for the shaper loop at ss_cold, where
the loop crosses 0 dB at 2 MHz with -100 degrees (80 degrees of margin). The
measurement subtracted 360 degrees whenever the phase at the lowest frequency
was above zero, and there it was a few millidegrees above. Fix: the starting
phase is brought into (-180, 180]; a test now tilts a known loop by 0.01
degree either way.

## 10. A right-half-plane pole read as a large margin

At ss_cold the preamp loop's return ratio rises from 99 to 108 dB between 1
and 25 Hz while its phase climbs through +180 degrees: a slow loop inside the
channel has turned positive there. The first measurement read 438 degrees at
the 30 MHz crossover and passed the row. Fix: a margin is not read when the
phase passes +180 degrees with |T| above 1, or leads at the crossover; the
bench then prints no figure for that loop and its row fails as not measured.
The cause at ss_cold is open (see `signoff/pending`).

## 11. Feedback noise that falls when leakage flows

The noise bench at tt gave 229 e rms with no leakage and 240 e with 1 nA, a
rise of only 72 e in quadrature where 1 nA of shot noise alone gives 105 e.
The contributions of both channels account for it: the tail M3 fell from
117 to 80 e (-7,100 e^2) and the pair's pre_hi side M4, M5 from 66 to 52 e,
while the sensor diode added 11,000 e^2 and the mirror M10, M11 and the in
side M6, M7 rose by 2,700 e^2. The tail's noise reaches `in` through M6 in
the proportion I6/I_K, which falls from 1/2 to 1/3 when 1 nA flows; M4's
noise reaches `in` through the tail node in the same proportion. The
feedback is also noisier than its currents suggest: in weak inversion the
kit's nfet_01v8 and nfet_01v8_lvt models give 1.6 to 2.0 times 2qI, long
pfet_01v8_lvt about 0.5 times and short ones 0.9 times (single-device .noise
runs), and at 0 nA pair, tail and mirror together equal 2.8 nA of full shot
noise. Fix: I_K 2 nA instead of 3 (below), and the bench now prints every
group's part for both channels and the largest changes between them.

## 12. ENC above the limit at ss_hot, much of it outside the shaper band

The noise bench at ss_hot gave 273 e rms (tt 240). Split by band at tt, 86 e
lay below 5 kHz and 80 e above 1 MHz. Below 5 kHz the 1/f noise of the small
bias units (bias_gen M1, M2, 4 um2 each) moved `vref_sh` through the
current of M8 (about 100 kOhm from current to `vref_sh`) and `out` through
the follower's current; above 1 MHz the output follower's kT/C on 1 pF and
the shaper OTA's noise up to its 7 MHz crossover reached `out` unfiltered.
Fix: `vref_sh` from 1.1 MOhm off vdd into a 3.5/16 diode, a 20 kOhm, 2 pF
low-pass after the follower, the OTA's tail doubled to 24 uA, and the
feedback tail 2 nA. ENC became 194 e at tt and 220 e at ss_hot.

## 13. Baseline spread traced to the low-pass mirror and the PZ mirror

The mismatch bench (16 samples, tt) gave 15.6 mV sigma. The terms it now
prints showed `vref_sh` 7.4 mV, sho - vref_sh 7.8 mV, out - sho 4.3 mV and
the pair's operating point (pre_hi - vref_pre) 28 mV. The low-pass mirror
M9, M11 (pfet_01v8_lvt 0.42/2, 15 mV sigma each) unbalanced the pair by up
to a third of I_K; the replica, driven by the same pre_hi, copied that into
`pz`, and its PZ mirror M19, M20 (3 mV each, in weak inversion) added about
10% of its 80 nA. Fix: M9, M11 2/10, M8, M10 20/0.5, pair units 2/2, 1 MOhm
under each PZ mirror device, and `vref_sh` free of the bias mirrors:
3.3 mV sigma.

## 14. PZ residual over 2% in single mismatch samples

After the first of those fixes one sample of 16 gave a PZ residual of 2.5%
FS (mismatch, tt). The residual followed the pair's operating point
(-0.04% FS per mV) and the nominal already over-cancelled: 50 replica units
against C1/Cf of 48 left the output 0.8% FS past baseline 10 us after
250,000 e (pulses, tt). Fix: 46 replica units and 2/2 pair units; the
largest residual over 16 samples is 0.5%.

## 15. A longer mirror degeneration diode raised the mirror's noise

M10 at W=40 L=2 (for matching) raised M11's part of the ENC from 61 to 83 e
(noise, tt), and W=40 L=1 cost 7 mV of the mirror's V_SD margin (pulses, tt).
The short diode keeps both; M8 and M10 are 20/0.5.

## 16. Mismatch samples differ between netlists

A device added to a cell changes the draws of every device after it, so
sample 6 of one netlist is not sample 6 of the next (its pair offset went
from 46 to 53 mV with no change in krum_fb). Compare the sigmas and the
extremes of the 16 samples, never single samples.

## 17. Bias filters off at ss_cold

At ss_cold the channel drew 26.9 uA against 82 uA at tt (power bench), the
startup bench never settled, and no preamp margin could be read. The filter
MOS resistors had their gates on vss, so their resistance followed the
threshold: 0.9 MOhm at ff_hot, 49 GOhm at ss_cold (op). `pb` rested 80 mV from
`pbu`, set by leakage, and every `pb` copy fell to a quarter. Fix: each filter
gate is held by a diode-connected replica of the filter device carrying 3 nA
from the unfiltered node, so R is about n Vt / 3 nA at every corner (op: 7 to
16 MOhm; 31 to 35 MOhm for `pb` and the preamp's `pbf` with L=6; 4 to 6 MOhm
for `ncas` and `vref_pre`, four times wider so that they slew at 12 nA when a
supply ramp leaves them low). PMOS filters serve nodes near vdd and NMOS ones
low nodes. Power ss_cold 82.6 uA, start-up 2.0 ms, preamp margin 78 degrees
(schematic).

## 18. Preamp follower out of headroom at ss_cold

The PMOS follower put `pre` 0.41 V above `pre_hi`, leaving its source 0.15 V
at ss_cold; on 250,000 e with 1 nA `pre` followed `pre_hi` at 75% and the PZ
replica over-cancelled (pulses: recovery 42 us; inl: 8.0%). Fix: an NMOS
follower with its body on its source (isolated p-well), so `pre` sits a V_GS
below `pre_hi`, and 0.15 V across the load source instead of 0.28 V so that
the PMOS cascode keeps 0.2 V at full scale. At ss_cold with 1 nA: follower
ratio 0.985 at 25,000 and 250,000 e, INL 0.51%, cascode margin over V_dsat
0.13 V.

## 19. Follower sink on the high-overdrive sink bias

The first NMOS follower took its sink from `nsink`, the preamp sink's gate at
1.04 to 1.12 V: V_dsat 0.36 to 0.51 V against `pre` at 0.44 to 0.50 V, 4 mV
from triode at ss_hot (op). Fix: a second filtered line, `nb`, at the unit
density of `nbu`, for the follower sink (V_dsat about 0.08 V).

## 20. pb offset by its own off-state switch at ff_hot

With the 30 MOhm `pb` filter, the minimum-length pull-up M15 leaked 0.2 nA at
ff_hot and held `pb` 8 mV above `pbu`, 20% off every `pb` copy (op). Fix: L=1,
as the other off-state pulls.

## 21. Standby current through the conducting filters

With the off-state pulls moved to the side each filter recovers from, `en` low
drew 6.3 uA at tt: `ncas` and `vref_pre` were held at vdd and `pcas` at vss
against their own generators through filters that now conduct, and pulling a
PMOS replica's gate to vdd forward-biased its drain into a well tied to its
low source. Fix: the gates of those three filters are pulled off in standby
and the two PMOS ones have their wells on vdd; standby 1.7 nA at tt, 94 nA at
ff_hot (op, 1 nA on the input).

## 22. Scratch decks without the sign-off's ngspice mode

A scratch op deck gave 20% less current in every multi-finger device (nf > 1)
than the benches, and a scratch return ratio at ss_cold showed a
right-half-plane excursion near 300 Hz that the stability bench does not.
`signoff sim` runs ngspice with `ngbehavior=hsa` from its own start-up file;
the scratch decks ran without it. Fix: scratch decks run with the same
start-up file.

## 23. Pair device on pre_hi in triode at ss_cold

Pulses at ss_cold with 1 nA: recovery 26 us and PZ residual 3.0%, against 8.4
us and 1.4% with no leakage; `vds_pair_hi_min_v` -0.003 V. The pair device M4
in `krum_fb` has its drain on `lp`, two mirror diodes below vdd (0.60 V at
ss_cold), and its source at 0.56 V at rest and 0.62 V at full scale, so it
leaves saturation and the main pair splits its tail less than its replica
(82% against 93% 10 us after 250,000 e): the replica over-cancels. A scratch
copy of `krum_fb` with the mirror devices M9 and M11 at W=4 L=0.5 puts `lp` at
0.80 V: M4 keeps 0.12 V over V_dsat, recovery 8.0 us, residual 1.1%. That
sizing failed at ff_hot, where it left the mirror out of saturation; the fix
that holds at both ends is in entry 31.

## 24. Cf's plates exchanged in the schematic

LVS of the drawn `csa_preamp` (signoff/csa_preamp.toml): C1's two plates
exchanged between `in` and `cf`. The schematic gives C1 `cf` on its first
pin, which the kit and the LVS take as the MIM's top plate, so `in` would sit
on the metal3 bottom plate: 4.9 fF to the substrate in Magic's extraction of
the MIM alone, against 1.2 fF for the top plate, and the substrate's noise on
the most sensitive node. The layout puts `in` on the top plate. Fix: C1's two
pin labels swapped in xschem/csa_preamp.sch, so `in` is the top plate in the
schematic too; the simulation is the same but for the MIM model's few ohms of
series resistance.

## 25. Bandgap resistors of res_xhigh_po: an operating point at -27 kV

The first `ref_tune` used res_xhigh_po for the bandgap's 3 MOhm strings, to
save area. At ss_cold the transient's initial operating point put the bottom
of the replica at 16.5 V and V_REF at -27,000 V (a scratch start-up deck of
`ref_tune` with `bias_gen`): the model's voltage-dependent body resistance has
a second, unphysical solution. Fix: every resistor in `ref_tune` is
res_high_po (R1A/R1B are 15 segments of W=0.35 L=200 each).

## 26. Bandgap resting with its PNPs off

With R1A and R1B equal, the Banba core also balances at about 0.15 uA with
both PNPs off: x and y then sit at the same voltage for any current, and the
start-up (which watches x) is already released at 0.45 V. An operating point
at ss_cold landed there, with V_REF 53 mV instead of 137 mV. Fix: R1B is 4%
shorter than R1A, so that with the PNPs off y sits below x and the amplifier
drives the core up; with the PNPs on the extra current only shifts dVbe by
about 1 mV, taken up in R3.

## 27. Replica midpoint floating with the trims off

The regulator first sensed the node between the two replica trims. With
vtune low the trims are open, that node floats, and a solution with the
replica, its sink and the tune amplifier all parked at vdd exists (scratch
operating point at ss_cold). Fix: MBL, a small PMOS with its gate on vtg,
joins the midpoint to the sink node while vtune is low and is off (V_SG about
-0.6 V) once the trims conduct.

## 28. Tune loop margin at ff_hot

With the shaper's trims on vtg (the real load) the tune loop crossed over at
52 kHz at ff_hot with 44 deg of margin (stability bench, ff_hot): the trims
run near threshold there, so vtune moves R the most, while the second pole
(output stage against about 2 pF of trim gates) sits near 200 kHz. Fix: the
first stage's tail halved (60 nA) and the Miller capacitor raised from 2.2 to 3.2 pF;
crossover 18 kHz, 70 deg at ff_hot, 76 deg at tt.

## 29. A failed operating point read as a stable loop

At ss_cold the stability deck's operating point fails (dynamic gmin, true
gmin and source stepping all fail, as they do for the other benches there;
the bias filters of `bias_gen` are open at -40 C). The .ac around the
unconverged point then gave DC loop gains of 1e-6 to 1e-8, and the bench
printed 180 deg for the preamp, shaper and leakage loops: three rows met on a
circuit that was not biased. Fix: the stability post refuses a loop whose
gain stays under 1 with a DC loop gain under 0.1 (the leakage loop, the
weakest working one, is near 1), and when one of the loops printed as
pm_tune_deg is undecided it withholds the other two; those rows now fail as
not measured at ss_cold until the operating point converges.

## 30. ss_cold benches start from a failed operating point

With `ref_tune` in, pulses and inl at ss_cold stop at the leakage check: the
sensor current over the first 4 us is 0.84 to 1.13 nA. The operating point
fails (dynamic gmin, true gmin and source stepping), and the 10 us transient
operating point that ngspice falls back to by default leaves `vref_sh` at
0.27 V and `pre_hi` at the rail, so the channel is still moving at t = 0. The
bias filters conduct at every corner after the V1 repair; the same circuit
converges when its leaves are instantiated directly, and fails with the
channel's wire-load capacitors in, so the Newton path is fragile, not the
circuit. With the drawn core in, the operating point fails at tt too. Fix:
the transient fallback runs 5 ms (`[spice] init` in signoff/dowsefe.toml),
twice the channel's start-up, and lands within 0.3 mV of the converged point
(scratch deck, ss_cold); the leakage check averages from a quarter of its
window, past the displacement current of the first step. signoff notes each
bench whose operating point came from the fallback.

## 31. Pair headroom at ss_cold against the mirror input at ff_hot

Entry 23 came back after the low-pass mirror was made long (M9, M11 W=2
L=10): pulses at ss_cold printed `pair_hi_margin_v` -0.027 V (M4 at 9 mV
V_DS at full scale with 1 nA), while `lp` sat at 0.64 V. Widening M9 and M11
lifts `lp` but fails elsewhere. At W=20 L=1 the margin was 0.13 V, but the ENC
at ss_hot rose from 221 to 235 e (noise, M11 and M10), because the kit's short
devices are noisier in weak inversion. At W=5 L=4 with the wells on the
sources the margin was 0.12 V and the ENC 224 e, but at ff_hot the diode M9
sat at 39 mV, under 4 Vt. It left saturation, the mirror gained 1.44, the pair
moved towards balance, the tail's noise reached `in` (ENC 204 to 215 e) and the
leakage loop's DC gain fell to 0.90 (op, stability). The diode's V_SG must be
small at ss_cold and stay above about 0.1 V at ff_hot, and the width ratio
moves both ends alike. Fix: two changes that act at the cold end only. M9 and
M11 (W=3 L=10) have their wells on their sources, which removes the body
effect of M8's drop (0.09 V of threshold at ss_cold, nothing at ff_hot, where
M8 drops nothing), and M8 and M10 are L=0.35 W=10 (0.27 V instead of 0.34 V at
ss_cold). Pulses at ss_cold: margin 0.113 V, recovery 7.6 us. M9 keeps 0.11 V
at ff_hot (mirror gain 1.07). ENC 224 e at ss_hot, pm_leak 160 deg or more.

## 32. Slopes of the linear bench taken sample to sample

The linear bench's figure took dI/dV with a sample-to-sample gradient of the
swept transient. The transient crowds its samples at breakpoints (gate steps
of 0.16 uV against 0.1 mV elsewhere), where single slopes jumped by up to
135% of the rest value (linear, ss_cold, an attempt's run). The row's two
points happened to miss those places, so no printed figure moved, but a
search over the whole excursion picked them. Fix: every slope is a central
difference 0.5 mV either side on the interpolated sweep, and a test puts a crowded,
bumped sample beside the rest point.

## 33. Tail mirror dummies counted by LVS

LVS of the drawn `krum_fb` (signoff/krum_fb.toml) found one nfet_01v8 more
in the layout than in the schematic, with its gate on `ik` and its source,
drain and body on vss: the ring of dummies around the tail mirror array, whose
gates sat on each row's `ik` gate bar. Only a dummy with every terminal on one
net is dropped. Fix: the `ik` bars stop at the first and last active unit and
reach the `ik` strap in metal2 over the dummy; every dummy's gate goes up to
the substrate tap rail above it.

## 34. PZ gain bench loading vref_sh

The first krum_fb bench held `pz` at bias_gen's `vref_sh` through a 0 V
source, as the shaper's summing node sits there. The replica's current then
moved `vref_sh` itself, and with it M20's drain and the sink M21: the gain read
41 at tt (schematic) where the devices' own currents gave 46 (M14 against M3
46.0, each replica cell 74.7 pA against the pair's 74.9 pA for 10 mV). Fix:
`pz` is held by a source of its own, at the rest level of `d1r` for the row
and at the rest level of `vref_sh` for the printed `pz_gain_sh`.

## 35. Shaper latched at fast transistors with slow passives

The first crossings run (doc/crossings.md, corner ff_rc_high: ff, 1.98 V,
85 C, resistors and capacitors high) found no pulse at all: `sho` and the
summing node at 5 mV, `o1` at 0.95 V, the same operating point from a nodeset
near the right one and from the start-up bench. The OTA tail had been doubled
to 24 uA for noise without rescaling its mirror load, so the load's diode
side sat at V_GS plus 12 uA across 20 kOhm of degeneration: 1.0 V with the
resistors high at 85 C. With lvt thresholds at ff the input pair, its gates at
0.67 V, then had no room in saturation, the loop gain collapsed and the shaper
settled with both inputs at ground. Fix: mirror W 32 to 64 and degeneration
20 to 10 kOhm, so the diode side sits near 0.75 V again; the crossing is kept
as a corner of signoff/dowsefe.toml. Peaking fell 4% with the faster OTA and
was re-centred by R1, R2, the replica and R3.

## 36. Model benches loading vref_sh

The first cut of the model's block benches (benches/model/) held `pz` on
bias_gen's `vref_sh` through a 0 V source, the slip of entry 34 made again.
The feedback sweep then showed the PZ replica stuck at +1.6 nA for every
positive excursion of `pre_hi` while it reached -48 nA below balance, because
the replica's current lifted `vref_sh` from 0.69 to 1.73 V (model bench, tt,
extracted krum_fb). The front end's load resistor to `vref_sh` did the same
with 0.2 uA during a pulse. Fix: `pz` and the load are held at the level of
`vref_sh` by bench buffers that draw nothing from it. The sweep is then a
symmetric scaled copy of the pair's current (n_pz 48.5 at tt).

## 37. Model peaking early

The model's first cut peaked 6 to 8% early and about 1% high at every corner
(model bench; tt 0.917 against 0.977 us). The shaper had been characterised
from an ideal source at `pre`, but in the channel `pre` is the NMOS follower,
whose 3.5 kOhm output resistance lies in series with R1 and lengthens the
first shaping time constant by about 6%. Fix: the front-end bench reads the
load current at `pre`, the follower's output resistance is fitted with its
gain and level, and the model has it (r_pf). The model then peaks 2 to 4%
early and agrees within 1.1 to 1.4% in height at tt, ss_cold and ff_hot.

## 38. Model INL twice the transistors'

With the shaper's compression taken from its own bench (4.1% at ten times the
25,000 e step at tt) as a square law at the follower, the model's INL over the
INL bench's nine charges at tt is 0.69% FS against the transistors' 0.33 to
0.37% (doc/records/inl.md). Without it the model was linear to 0.005% FS. In
the transistor channel the 250,000 e gain is only 2.9% below the 25,000 e gain
(pulses bench, tt), while `pre_hi` stays linear to 0.2%, so part of the
shaper's compression is offset in the channel by something the blocks' benches
do not show; the PZ replica's current during a large pulse is the suspect,
not yet confirmed by a run. Not fixed: the INL record says that it is the
model's and prints the transistor check beside it.

## 39. What offsets the shaper's compression: the PZ replica's fast current

Failure 38's suspect, confirmed on the front-end bench at 25,000 and 250,000 e
with no leakage (model bench, tt): the PZ replica's current rises to about
twice its static value in the first microsecond after a charge, because the
pair's source nodes lag its gate, and for 250,000 e that rise is larger again.
Through the shaper it adds 0.9% to a 25,000 e pulse and 2.0% to a 250,000 e
one, so the front end gains 1.7% at full scale while the shaper alone
compresses 4.1%. Fix: the model bench runs the front end at 1, 4, 7 and 10
times 25,000 e and at 250,000 e 40 us after 175,000 e; what the model's own
tanh pair leaves out is fitted as linear, square and cubic terms of `pre_hi`'s
fast excursion at the pre follower (k_pf1 to k_pf3, tau_rest), and the
shaper's compression is a cubic from four steps.

## 40. Model gain right only by two errors that cancelled

Tried with a gate divider on the pair (an ideal 0.4 pF / 2.2 pF / 5 GOhm put
into a copy of the extracted krum_fb, model bench run by hand at tt), the model
read 1.5% low where it had agreed within 0.4% without one. The front end's
step had been taken from its decay's line back to the charge, 2% above
`pre_hi`'s top, because the pair starts late; and the model's OTA pole came
from the CR-RC fit's delay (67 MHz), which let the summing node move more
than the shaper's does, about 2% of the pulse. The divider slowed the decay,
so the first error went and the second showed. Fix: the step is `pre_hi`'s
top within 1 us, and the shaper's four parameters (tau1, tau2, k_sh and the
OTA's gbw, 22 MHz at tt) are fitted with the model's own shaper to the whole
first step. With the divider copy the model then reads 0.9% high; without
it, 0.01%.

## 41. A false state after the enable glitch from coarse time steps

The first cut of the enable bench, with a largest time step of 0.5 us over
its slow return, did not see the channel return at ff_hot: after `en` rose,
`pre_hi` fell to 0.22 V at 500 us and wandered between 0.27 and 0.43 V to
the end of the 1.5 ms run, 0.5 V under `vref_pre`. The same deck with
largest steps of 0.25 and 0.1 us agreed with each other: `pre_hi` back at
rest (0.887 V) by 300 us and `out` within 2% FS at 716 us. The 0.5 us
steps also read the 25,000 e peak 1% high at tt. Fix: the overload, enable
and leakage-step benches take 0.2 us steps on their slow returns, and a
grid of breakpoints every 20 ns over each charge's first 3 us
(`spice/time_grid.spice`), which brings the peak within 0.02% of a run with
20 ns steps; at ss_cold the overload bench gave the same return (509.5 us)
with 0.1 us steps.

## 42. The linear bench's held block set from an op that the channel left

With the gate divider in krum_fb, the linear bench's first `op` settled the
running channel with `pre_hi` 375 mV above the level its transient then ran
at (0.961 V, tt, schematic), and the held block's ramp started from that op's
level; the rest check (10 mV) failed the run. The held block's own divider
was also left unclamped (its `clamp` input tied low), so its `pg` sat at
0.42 V where the op's transient left it, and the pair barely moved
(1.2 pS against 0.8 nS). Fix: the rest levels are read from the running
channel's transient 0.1 us before the charge, and the held block's clamp is
driven by its own bias block, as the channel's is.

## 43. The start-up clamp still on at the end of the operating point's transient

Every bench takes its operating point from a transient when Newton, gmin and
source stepping fail, as they do for the whole channel. At ss_cold the 5 ms
transient ended with bias_gen's delay ramp at 1.17 V of 1.62 V and the clamp
still on, so `pg` was shorted to `pre_hi`: the stability bench read the
divider as a plain wire (ratio 1.000 up to 500 Hz) and every bench at that
corner would have run without the divider. Fix: the transient runs 10 ms
with steps of up to 5 us (83 s against 76 s for the stability bench's
operating point at ss_cold); the clamp has released inside it at every corner.
The stepping that came first still failed at most corners and left the
transient a start that depended on how it failed (failure 49), so the
transient now starts from all nodes at zero, with steps of up to 50 us.

## 44. Records stopped by the drawn feedback block

`make inl-record` on commit 97b48ac stopped at every corner before any deck
ran: the records run the model bench and the transistor checks on the drawn
core, and the drawn krum_fb has neither the gate divider nor the new port
`clamp` ("the port clamp has no label on a drawn shape of the top cell").
Fix: krum_fb redrawn with the divider, the resistor and the clamp, and the
records run on the drawn core again. While a drawn cell lags its schematic,
`make inl-record RECORDS_FLAGS=--schematic` (and rate-record) runs every
signoff run of a record on the schematic, and the record says so.

## 45. Model bench stopped at ff_rc_high by the mirror fit's first guess

With the gate divider in the schematic, the model bench stopped at
ff_rc_high (records' run of commit 0fa9c9a, schematic): the leakage mirror's
fit took its first guess from a single exponential fitted to the in-side
current after the 5 mV step, and that fit refuses a residual over 2% of the
span. Here pg's return (20.7 ms) bends the current enough that one
exponential misses by 2.3%. The guess is now a third of the span, as the
exponential fit itself starts, and only the mirror fit, which holds the
gate's return, is judged by its residual: tau_lp 293 us at ff_rc_high, and at
tt, ss_cold, ss_hot and ff_hot the same figures as before to four digits.

## 46. No operating point for the gate divider

With the gate divider in krum_fb (pg fed from `pre_hi` through CA, held to it
only by a MOS resistor at pA), Newton, gmin and source stepping failed on the
overload bench at tt, and the 5 ms transient operating point that then stood
in (`optran` in signoff/dowsefe.toml) left `pg` 385 mV under `pre_hi`: with
the supply present from the start the delay in bias_gen never raised its
clamp, and the resistor, slewing at pA, closes such a gap in seconds (a
15 ms transient left 305 mV). A first guess of 0.95 V on `pre_hi` and `pg`
let gmin stepping through on that deck at every corner but not on the enable
deck at tt, where the transient stand-in left `pg` 10 mV off and `pre_hi`
drifting by 7 mV/ms once the clamp let go. Fix: the overload, enable and
leakage-step decks solve the point with `en` low (the channel off) and power
the channel up in the run, `en` rising at 10 us and the reference charge at
9 ms, where the startup bench reads the running gain at every corner; their
posts check bias_gen's clamp low and `pg` within 2 mV of `pre_hi` over the
4 us before the reference charge (0.05 to 0.22 mV measured). The overload
bench read the same return at tt either way (659.5 us). Each run takes 1 to
2 minutes a corner.

## 47. The clamp device conducts when pre_hi reaches the supply

On the overload bench (2,500,000 e, schematic) the probes once back read
3.5% (ff_hot) and 5.2% (ff_rc_high) off the running gain, and the return at
ss_hot took 788 us (rows: 1% and 700 us). Cause: the overload takes `pre_hi`
to the supply, where krum_fb's clamp M28 (pfet_01v8_lvt W0.42 L0.35, gate on
`clampb` = vdd while released) has no gate drive left to stay off: it carried
180 nA from `pre_hi` into `pg` (ff_rc_high, 1 us after the charge) and charged
`pg` to `pre_hi` within 30 us. Once `pre_hi` came back, `pg` stood up to
340 mV above it, and the loop pulled `pre_hi` down to 0.61 V to bring the
pair back, a slow swing that the probes see. Tried first in a copy of the
netlist: M28 as a standard-threshold pfet_01v8 of the same size brought the
return to 62 us at ff_rc_high and 376 us at ss_hot, but the probes still
read 75.7% 100 us after the overload (ff_rc_high) and 98.3% 600 us after it
(ss_hot). That second cause is not the clamp: `out` is back while the preamp
still sits at the supply (within 2 mV at tt, ss_hot, ff_hot and ff_rc_high;
overload bench, CI run of commit b0e058f, drawn core), and the gain returns
only once `pre_hi` has come 0.27 to 0.66 V down from it. That the pair works at
its current limit meanwhile is our reading of the circuit, not read from its
currents. Fix: M28 is a
standard-threshold pfet_01v8 in the schematic and the layout; the overload
bench probes every 150 us and prints the gain's own return (300 to 750 us
over the corners) and the gain from 0.9 ms on (within 0.12%), each with its
row, beside out's return (51 to 510 us).

## 48. Gain while the divider is shorted

After an `en` glitch the clamp holds `pg` on `pre_hi` for 4.5 to 6 ms, and
the probes in that time read the gain of the undivided feedback: +0.9% (tt),
+1.08% (ss_cold), +0.69% (ss_hot), +0.61% (ff_hot), +0.70% (ff_rc_high)
against the running gain, while after the release every probe reads within
0.004% (enable bench, schematic). A first enable_gain limit of 1%, set
before the divider, was missed at ss_cold by the shorted state, not by the
return. The delay cannot end sooner than a cold start needs (`pre_hi`
settles 2.4 to 3.5 ms after `en`, startup bench). Not changed in the
circuit: the row is set from the measured figures on the drawn core (0.48 to
1.38%, limit 1.7%), and the datasheet gives the gain with the clamp on and
after its release at every corner.

## 49. pre_hi moving away after the clamp's release at ss_cold

Two startup-bench runs at ss_cold (schematic, the second with the time grid
over the charge) differ in how the operating point was found: true gmin
stepping in the first, the 5 ms transient in the second, which also sets the
state the off channels start from. In both the clamp released about 6 ms
after `en` with `pre_hi` settled within 0.2 mV for 3 ms or more before it,
and the 25,000 e charge at 9 ms read the running gain. After the release,
`pg - pre_hi` went to 0.29 mV and back to 0.06 mV in the first run, but in
the second `pre_hi` rose steadily away from `pg` (4.2, 7.4 and 9.1 mV at 7,
8 and 9 ms, in both the `en` and the supply-ramp channel), while M22 held
its gate at 0.31 V and fed `pg` 2.5 pA and no device current was found that
balances it; the reference channel of that run, started from the transient,
sat 9 to 11.6 mV off as well. So a slow state of the feedback that the
9 ms run does not settle decides where `pre_hi` goes once the divider is
free. The operating points above came from transients started wherever the
failed stepping had left the circuit. Fix: every operating point is a
transient from all nodes at zero (failure 43's fix, now without stepping
first); at ss_cold `pre_hi` at the release then lies 0.04 mV from its end
value and `pg - pre_hi` peaks at 0.60 mV (startup bench, drawn core).

## 50. INL over the limit with fast transistors in the cold

At ff, -40 C, with resistors and capacitors low, the INL was 2.10 and 2.06%
FS (0 and 1 nA, 1.62 V; eleven charges from 1,000 to 250,000 e, each on its
own channel at rest; scratch decks on commit 5e07900's channel, whose
netlist view, extracted or schematic, was not recorded), over the 2% limit, and 2.23% over 26 charges. The
compression was in the shaper. R1 and R2 were poly in series with triode
trims, and the tune loop sets the trims to make up whatever the poly lacks:
at this corner the poly runs at its low corner and cold, so the trims
carried about a third of each resistor, while the fast cold device is strong, so vtune sat at its
threshold (MT2's V_GS 0.61 V against a threshold of 0.61 V, scratch deck).
MT2's source is its node toward R2's poly, which falls with the pulse, so
its current rose steeply and R2 fell by about 16% at the 250,000 e peak. The
project's corners held ff only at 85 C, and its INL bench, nine charges 40 us
apart on one channel, read 1.91% there, the charges riding on `pre_hi`.

Fix: each trim shunts a poly segment at the sum end (R1X, R2X, and RXA and
RXB in the replica) instead of adding to the poly. The tune loop opens a shunt
only as far as its poly runs over its value, so where the poly runs low and
cold the trim carries less of the current than a series trim did (by design;
the trims' currents were not read corner by corner). vtune reads 1.15 to
1.67 V over the corners (pulses bench, clean-clone CI run of commit 1566b46,
core extracted), highest where the poly runs high. The trims are half as wide, with
their bodies on sum, so vtune still reaches ss_hot with 0.1 V of V_SD on
ref_tune's MU5. R2X is four R2 segments long: with three and a half the loop
had no poly to spare with slow transistors at -40 C and low passives
(ss_rc_low, crossings run), where vtune fell through the whole start-up run and
the tune loop's margin could not be read; with three it had none at ff,
-40 C either. Longer shunts, or full-width trims, bow more (scratch decks,
commit message). The replica's bleed device MBL was
removed: with the trims off it shorted half the replica's shunt, which can
hold the tune loop at vtune = 0. The INL bench now runs eleven charges 4 ms
apart, each on a channel back at rest, and both fast cold corners are
corners of `signoff/dowsefe.toml`. There the INL is now 1.16% FS (0 nA, at
1.98 and at 1.62 V; 0.42 at tt and 0.67 at ff_hot), under the 2% limit but
over the 1% stretch goal (clean-clone CI run of commit 1566b46, core
extracted).
