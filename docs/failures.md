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

## 11. Bandgap resistors of res_xhigh_po: an operating point at -27 kV

The first `ref_tune` used res_xhigh_po for the bandgap's 3 MOhm strings, to
save area. At ss_cold the transient's initial operating point put the bottom
of the replica at 16.5 V and V_REF at -27,000 V (a scratch start-up deck of
`ref_tune` with `bias_gen`): the model's voltage-dependent body resistance has
a second, unphysical solution. Fix: every resistor in `ref_tune` is
res_high_po (R1A/R1B are 15 segments of W=0.35 L=200 each).

## 12. Bandgap resting with its PNPs off

With R1A and R1B equal, the Banba core also balances at about 0.15 uA with
both PNPs off: x and y then sit at the same voltage for any current, and the
start-up (which watches x) is already released at 0.45 V. An operating point
at ss_cold landed there, with V_REF 53 mV instead of 137 mV. Fix: R1B is 4%
shorter than R1A, so that with the PNPs off y sits below x and the amplifier
drives the core up; with the PNPs on the extra current only shifts dVbe by
about 1 mV, taken up in R3.

## 13. Replica midpoint floating with the trims off

The regulator first sensed the node between the two replica trims. With
vtune low the trims are open, that node floats, and a solution with the
replica, its sink and the tune amplifier all parked at vdd exists (scratch
operating point at ss_cold). Fix: MBL, a small PMOS with its gate on vtg,
joins the midpoint to the sink node while vtune is low and is off (V_SG about
-0.6 V) once the trims conduct.

## 14. Tune loop margin at ff_hot

With the shaper's trims on vtg (the real load) the tune loop crossed over at
52 kHz at ff_hot with 44 deg of margin (stability bench, ff_hot): the trims
run near threshold there, so vtune moves R the most, while the second pole
(output stage against about 2 pF of trim gates) sits near 200 kHz. Fix: the
first stage's tail halved (60 nA) and the Miller capacitor raised from 2.2 to 3.2 pF;
crossover 18 kHz, 70 deg at ff_hot, 76 deg at tt.

## 15. A failed operating point read as a stable loop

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

## 16. ss_cold benches start from a failed operating point

With `ref_tune` in, pulses and inl at ss_cold stop at the leakage check: the
sensor current over the first 4 us is 0.84 to 1.13 nA. The operating point
fails (dynamic gmin, true gmin and source stepping), and the transient
operating point that ngspice falls back to leaves `vref_sh` at 0.27 V and
`pre_hi` at the rail, so the channel is still moving at t = 0. Scratch decks
show the same failure without `ref_tune` and with the untrimmed shaper, so the
cause is the open bias filters of `bias_gen` at -40 C (design review V1);
only where the fallback lands has changed. With 1 MOhm diagnostic resistors
across those filters (scratch decks, ss_cold) the operating point converges:
peaking 1.13 us, pm_tune_deg 80, 61 and 74 deg, and vtune 1.448 V (0.17 V
below vdd). Open until the bias filters conduct at every corner.
