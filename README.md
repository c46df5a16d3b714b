# dowsefe

dowsefe is a charge-sensitive readout channel for a thin-film a-Si:H X-ray
line sensor, on SKY130 with 1.8 V devices. It takes the charge of an n-i-p
sensor pixel (0.2 pF, leakage up to 1 nA) on its input, shapes it with 1 us
peaking at 10 mV/fC, and drives a 1 pF ADC sampling load. Its range runs from a
250 e rms noise floor to 250,000 e (40 fC). There is no reset switch and no
clock: a Krummenacher feedback pair discharges the feedback capacitor with a
constant current and sinks the sensor's leakage, and a scaled copy of that pair
cancels the pole-zero of the slow discharge in the shaper. The shaper's
resistors are tuned against a bandgap reference, so its time constants follow
the MIM capacitors only: each is kit poly with one segment shunted by a triode
trim, which the tune loop opens as far as the poly runs over its value.

The whole channel is built in transistors and meets every binding row of the
specification at its four corners, at three crossings kept as corners, and
over 16 mismatch samples, the feedback's linear range included. Its core (the
preamplifier with Cf, and the feedback pair with its replica, tail mirror and
gate divider) is drawn in Magic, DRC and LVS clean, and every row runs on its
extraction. A Verilog-A model, characterised from block runs at each corner,
agrees with the transistors on the 25,000 e peak and carries the full INL and
count-rate records. The datasheet (`doc/datasheet.md`) is generated from the
sign-off run. `signoff/pending` lists what is not built yet (the column of
channels), and `make check` runs signoff without its release bars while that
list holds anything.

## 1. Block diagram

Each block is one xschem schematic in `xschem/`; the channel that joins them is
SPICE in `spice/dowsefe_channel.spice`. The two blocks of the core are drawn by
the Magic Tcl scripts in `layout/`.

```
               1 uA into ibias, en
                      |
              +-------v-------+  nb nsink pb pbgate ncas pcas vref_pre vref_sh ik
              |   bias_gen    |------------------------------------------------+
              +-------+-------+                                                |
                      | ibias, vref_sh                                         |
              +-------v-------+  vtune (R1, R2 trims)                          |
              |   ref_tune    |-----------------+                              |
              +---------------+                 |                              |
 sensor   +------------+ pre   +----------------v--+ sho  +-----------+        |
 0.2 pF   | csa_preamp |------>|    crrc_shaper    |----->| sf_buffer |---> out (1 pF)
 0..1 nA  | PMOS input,|       | C1, R1, OTA,      |      | lvt PMOS, |        |
 in ----->| Cf 0.31 pF,|       | R2 // C2          |      | low-pass  |        |
          | NMOS foll. |       +--------^----------+      +-----------+        |
          +-----+------+                | pz (PZ replica current)              |
            in ^| pre_hi                |                                      |
          +-----v-----------------------+----+                                 |
          |             krum_fb              |<--------------------------------+
          | pair with diode degeneration,    |
          | low-pass mirror, 46-unit replica |
          +----------------------------------+
```

A charge pulls `in` down; `pre_hi` steps up by Q/Cf and decays as the pair
pushes current back into `in`. An NMOS follower with its body on its source
(in an isolated p-well) copies `pre_hi` to `pre`, 0.4 V lower. The shaped pulse
at `sho` and `out` falls.

## 2. Results

The rows are for charges on a channel at rest. `pre_hi` holds each charge for
about 0.4 ms, so a large charge that follows another sooner rides on it and
reads low, and the count-rate record covers 25,000 e charges only.

The table below gives the figures of `signoff run signoff/dowsefe.toml` in the
clean-clone CI run of commit 1566b46 (`.ci/run`, without `--release`, since
`signoff/pending` lists the column not built yet). csa_preamp and krum_fb are
simulated from their extracted layouts (capacitance only), the other blocks
from their schematics; signoff reports such a run as "on the schematic"
because not every block is drawn. Where a bench runs a 0 nA and a 1 nA channel
the worse is given. ff_rc_high (ff, 1.98 V, 85 C, resistors and capacitors
high), ff_cold_hv and ff_cold_lv (ff, -40 C, resistors and capacitors low, at
1.98 and 1.62 V) are crossings kept as corners. Every operating point is the
channel 10 ms after a clean power-up (section 6).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_rc_high | ff_cold_hv | ff_cold_lv | Status |
|---|---|---|---|---|---|---|---|---|---|
| Events, 1k/25k/250k e | at least 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | met |
| Charge gain (mV/fC) | 8.5 to 11.5 | 9.93 to 9.94 | 8.81 to 8.82 | 8.81 to 8.82 | 11.13 to 11.14 | 8.80 to 8.82 | 11.24 to 11.28 | 11.21 to 11.24 | met |
| ENC, 1 nA, 0.2 pF (e rms) | at most 250 | 196 | 193 | 214 | 201 | 224 | 177 | 176 | met |
| INL, 1k to 250k e (% FS) | at most 2 | 0.41 to 0.42 | 0.20 | 0.02 | 0.66 to 0.67 | 0.01 | 1.15 to 1.16 | 1.15 to 1.16 | met |
| Peaking time (us) | 0.8 to 1.2 | 0.970 to 0.971 | 1.098 to 1.099 | 1.112 to 1.113 | 0.849 to 0.850 | 1.104 | 0.836 to 0.838 | 0.846 to 0.848 | met |
| Leakage baseline shift, 85 C (mV) | at most 25 | 11.1 | 11.3 | 11.3 | 11.0 | 11.1 | 11.0 | 11.0 | met |
| Leakage gain change, 85 C (%) | at most 3 | 0.07 | 0.18 | 0.18 | 0.12 | 0.18 | 0.12 | 0.13 | met |
| Recovery after 250k e (us) | at most 10 | 5.6 | 6.3 | 6.3 | 4.9 | 6.2 | 4.9 | 5.0 | met |
| Power (uW) | at most 220 | 179 |  |  |  |  |  |  | met (tt only) |
| Phase margin, preamp loop (deg) | at least 45 | 84 | 83 | 84 | 85 | 85 | 84 | 84 | met |
| Phase margin, shaper loop (deg) | at least 45 | 67 | 72 | 68 | 59 | 73 | 64 | 63 | met |
| Phase margin, leakage loop (deg) | at least 45 | 131 | 128 | 132 | 132 | 134 | 129 | 128 | met |
| Phase margin, tune loops (deg) | at least 45 | 68 to 84 | 61 to 85 | 67 to 90 | 72 to 84 | 68 to 91 | 67 to 82 | 66 to 83 | met |
| Start-up (ms) | at most 10 | 1.2 to 2.3 | 1.5 to 2.0 | 1.2 to 2.4 | 0.9 to 2.1 | 1.0 to 2.2 | 1.2 to 2.1 | 1.3 to 1.9 | met |
| Gain after start-up (mV/fC) | 8.5 to 11.5 | 9.93 | 8.82 | 8.83 | 11.13 | 8.82 | 11.25 | 11.21 | met |
| Peaking after start-up (us) | 0.8 to 1.2 | 0.970 | 1.099 | 1.113 | 0.849 | 1.104 | 0.836 | 0.846 | met |
| Model against transistors, 25k e (%) | at most 3 | 0.94 | 0.86 | 0.98 | 1.02 | 0.98 | 0.95 | 0.96 | met (model) |
| Feedback linear range (%) | at least 84 | 91.2 | 91.0 | 92.9 | 92.4 | 93.8 | 88.9 | 89.0 | met |
| Overload: out back (us) | at most 700 | 225 | 512 | 375 | 145 | 51 | 145 | 300 | met (project row) |
| Overload: gain back (us) | at most 900 | 450 | 450 | 750 | 450 | 300 | 300 | 450 | met (project row) |
| Overload: gain from 0.9 ms (%) | at most 1 | 0.09 | 0.04 | 0.08 | 0.08 | 0.07 | 0.01 | 0.03 | met (project row) |
| en glitch: out back (us) | at most 1100 | 736 | 656 | 918 | 710 | 821 | 550 | 587 | met (project row) |
| en glitch: gain once back (%) | at most 1.7 | 0.98 | 0.58 | 0.50 | 1.32 | 0.47 | 0.94 | 0.89 | met (project row) |
| Leakage step: departure (% FS) | at most 0.8 | 0.56 | 0.64 | 0.64 | 0.49 | 0.63 | 0.50 | 0.50 | met (project row) |
| Leakage step: gain (%) | at most 1 | 0.032 | 0.018 | 0.026 | 0.040 | 0.049 | 0.070 | 0.067 | met (project row) |
| ENC, no leakage (stretch, e rms) | at most 150 | 183 |  |  |  |  |  |  | missed (stretch) |
| INL (stretch, % FS) | at most 1 | 0.41 to 0.42 | 0.20 | 0.02 | 0.66 to 0.67 | 0.01 | 1.15 to 1.16 | 1.15 to 1.16 | missed (stretch) |

The INL's stretch goal of 1% FS is missed at ff_cold_hv and ff_cold_lv
(1.16% FS, 0 nA, same run, core extracted). The cause is a guess: the shunt
trims, which still carry part of R1 and R2 there (vtune 1.15 and 1.18 V,
pulses bench), may bow the large pulses as the series trims did
(`doc/failures.md`, 50); the trims' currents were not read at these corners.

Over 16 fixed-seed mismatch samples at tt (same run) the gain is
9.88 to 10.00 mV/fC (limit 8.5 to 11.5), the baseline spreads by
4.5 mV sigma (limit 10) and the PZ residual is at most 0.15% FS
(limit 2), all met. The Verilog-A model agrees with the transistors on the
25,000 e peak within 0.86 to 1.02% over the corners (limit 3%, section 7).
krum_fb's gate divider gives `pg` 0.128 to 0.136 of a fast step of `pre_hi`
and returns to it with 9.1 to 20.9 ms through 3.1 to 6.3 GOhm; at DC `pg`
follows `pre_hi` at 1.0003 to 1.0007, so no leakage path to another node
competes with the resistor at any corner (stability bench, same run). The clamp
releases 4.5 to 6.0 ms after `en` rises, with `pre_hi` within 0.16 mV of its
end value (startup bench, same run). While `en` is low, `in` rises with `pre_hi`, to
1.13 V (ss_cold) and up to 2.08 V (ff_rc_high, 0.1 V over the supply) by the
end of a 2 us glitch (enable bench, same run).

Power at tt splits by block as follows (power bench, same run): csa_preamp 77.5 uW, crrc_shaper 61.2, sf_buffer 19.1, bias_gen 11.2, ref_tune 7.4 and krum_fb 0.3, with the 1 uA bias current 1.8 uW more: 178.5 uW.

Figure 1 shows the three test charges at tt (`make` draws it from the pulses
bench on the extracted core; the picture is generated, not drawn by hand).

![pulses at tt](doc/pulses_tt.png)

## 3. Layout

The core is drawn by one short Magic Tcl script a cell, which places the kit's
devices by coordinates and wires them with explicit rectangles
(`layout/csa_preamp.tcl`, `layout/krum_fb.tcl`, with the few drawing helpers
they share in `layout/common/procs.tcl`). `make layout` writes the .mag files
into `build/layout/`. Each drawn cell has its own configuration of kind analog,
which runs KLayout's and Magic's DRC, Magic and netgen's LVS, and one row on
that block alone, biased by bias_gen's schematic as a bench fixture. The
figures below are from the clean-clone CI run of commit b0e058f.

| Cell | Area | Wiring capacitance | Own row (extracted, tt / ss_cold / ff_hot) | Sign-off |
|---|---|---|---|---|
| csa_preamp | 2,498 um2 | 301 fF | charge step at `pre` against 0.985 Q/Cf: 97.7 / 97.7 / 96.6 % (85 to 115) | SIGNOFF PASS, with its planted fault caught |
| krum_fb | 21,925 um2 | 1,912 fF | PZ replica current gain: 46.08 / 46.48 / 45.22 (44.6 to 47.4) | SIGNOFF PASS, with its planted fault caught |

In krum_fb the tail, the 92 replica tail units, the 46 standing-sink units and
the three `ik` reference units are one 11 x 13 common-centroid array of equal
W=1 L=4 devices inside a ring of dummies, and the pair cell sits at the centre
of a 7 x 7 array of its 46 replica cells, whose gates all take `pg` from one
track a row. Left of the arrays a column holds the clamp's inverter, the
resistor's sink (four W=0.5 L=20 nfets), one n-well on `pre_hi` with the
resistor M22, its ten replica units and the clamp switch, and the divider's
two MIM capacitors, CA under CB, joined to the pair array's `pg` strap by
metal4 about 8 um long. In csa_preamp, Cf's top plate is `in`
(a quarter of the bottom plate's capacitance to the substrate) and is
contacted over a fifth of its area, since Magic counts the metal4 over the
plate as extra coupling to `cf`; the follower sits in a deep n-well.

![csa_preamp](doc/csa_preamp_layout.png)
![krum_fb](doc/krum_fb_layout.png)

## 4. Using the project

Two commands do everything, from a clone:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, netlists the leaves, draws the core, simulates the channel at tt with 1,000, 25,000 and 250,000 e, prints the figures and writes `doc/pulses_tt.png` |
| `make check` | the tests: pytest on the measurement code, then `signoff run` whole on each configuration in `signoff/` (dowsefe, csa_preamp, krum_fb), then `make datasheet`, then prints `signoff/pending`; `SIGNOFF_FLAGS=--release` applies the release bars, which nothing may stand open under |

`make datasheet` writes `doc/datasheet.md` and its pictures (`doc/datasheet_*.png`)
from the runs that `signoff run` left in `build/signoff/` (`tools/datasheet.py`,
which stops on any missing input). The run is named in it by how it was started
and its commit; `DATASHEET_RUN="..."` names it otherwise.

Outside CI, `make crossings` runs each block's shortest bench at the crossings
of the specification's ranges into `doc/crossings.md`, and `make layout-png`
redraws the layout pictures.

The records too long for CI run on the behavioural model (`tools/records.py`,
into `doc/records/`). Each first runs the model bench at every corner, then
uses the .model cards of that run. `make inl-record` gives the INL from 1,000
to 250,000 e at 60 charges. `make rate-record` gives the gain and baseline
against a Poisson rate of 25,000 e charges from 1 to 200 kHz. Each checks one
point against the transistor channel at tt; the rate's transistor burst is the
bench `rate_burst` of `records/dowsefe.toml`. Each takes 15 to 20 minutes. With
`RECORDS_FLAGS=--schematic` every block runs as schematic, in the model bench
and the transistor checks alike, while the drawn cells lag the schematic.

The project needs, besides Python 3 (numpy, scipy, pytest, matplotlib,
installed by `make`): ngspice, xschem, Magic, netgen, KLayout, OpenVAF, the
sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's
sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off.
Until every row is met it ends SIGNOFF OPEN, with each unmet row and each part
not built listed in `signoff/pending`.

While designing, one bench at one corner:

```
signoff sim signoff/dowsefe.toml pulses --corner tt
```

## 5. Ports

The channel's pins are given in the table below.

| Pin | Direction | Function |
|---|---|---|
| in | input | sensor node; the sensor sinks its charge and leakage from it |
| out | output | shaped pulse into the ADC sampling load (1 pF) through a 20 kOhm, 2 pF low-pass; 0.91 to 1.36 V at rest over the corners (pulses bench), falling 10 mV/fC |
| ibias | input | 1 uA bias current, sunk to vss |
| en | input | 1.8 V CMOS enable; low turns off every bias but ref_tune's tuning output, and parks `out` at vss |
| vdd, vss | supply | 1.62 to 1.98 V |

The leaf ports are given in the table below. In `dowsefe_open` every loop is
split into a driver and a load port (cf/pre_hi, lp/lpg, sfb/sho, and in
ref_tune vtg/vtune, bgg/bgo, rmg/rm), joined in `dowsefe_channel`. ref_tune's
`ibias` port is the gate of bias_gen's input diode, so that its replica
carries a copy of the bench current itself.

| Cell | Ports |
|---|---|
| csa_preamp | in pre pre_hi cf vdd vss nb nsink pb pbgate ncas pcas |
| krum_fb | in pre_hi vref_pre ik clamp lp lpg pz vdd vss |
| crrc_shaper | pre pz sho sfb vref_sh vtune pb vdd vss |
| sf_buffer | sho out en pb vdd vss |
| bias_gen | ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd vss |
| ref_tune | ibias en vref_sh vtune vtg bgo bgg rm rmg vdd vss |

## 6. Verification

Each bench is a plain ngspice deck in `benches/`; its post script
(`python3 -m dowsefe.post BENCH`) turns what the deck wrote into figures. The
pulses, inl, noise and leakage benches run two channels, with 0 and 1 nA of
leakage, and print every figure for both, so both are judged. Every bench with
leakage checks that the sensor diode gives 1 nA within 1%. Every operating
point is the channel 10 ms after a clean power-up with `en` high: ngspice
takes it from a transient that starts with every node at zero (`[spice] init`
in `signoff/dowsefe.toml`), since Newton, gmin and source stepping fail on the
whole channel at most corners and, when they fail, leave the transient a start
that depends on how they failed. The overload, enable and leakage-step
benches instead power the channel up inside their own run.

Such an operating point can leave the channel latched or metastable, so every
channel bench first checks that it holds the running channel, before its first
charge (`dowsefe/rest.py`). It prints, for each channel, `pre_hi` less
`vref_pre` (within 0.2 V, where the pair still holds the leakage), `in` and
`out` (0.25 V and 0.3 V or more from the rails, `out` 0.1 V under vdd),
`sho` less `vref_sh` (within 50 mV), and the largest movement of these levels
over the quiet time before the first charge (at most 0.1 mV), and fails when
one is missed. The stability bench checks the operating point that its ac
runs solve. In the running channels these read -10 to 86 mV (0 and 1 nA),
0.40 to 0.80 V under vdd for `in`, 0.90 to 1.36 V for `out`, -18 to +0.4 mV
and under 0.6 uV of movement (pulses, overload and linear benches, every
corner, clean-clone CI run of commit 1566b46, core extracted).

| Bench | Rows | What it runs |
|---|---|---|
| pulses | function_tt, function, gain, peaking, recovery | 1k, 25k and 250k e at 5, 45 and 85 us; V_DS minima of the preamp's load, cascode and follower and of the pair, mirror and tail; V_REF and vtune; the tune loop's output device (ref_tune MU5), its V_SD over its V_dsat |
| inl | inl, inl_stretch | eleven charges (1k e, then 25k to 250k e in steps of 25k) 4 ms apart, so that each meets a channel back at rest: `pre_hi` before each within 5 mV of its level before the first |
| noise | enc, enc_stretch | .noise at `out`, 10 Hz to 100 MHz, over the 25k e height of the same run; each device's part of the ENC |
| leakage | leak_shift, leak_gain | 25k e with 0 and 1 nA, at 85 C |
| power | power | idle supply current from a transient, and its split by block from a copy of the leaves on their own supplies |
| stability | pm_preamp, pm_shaper, pm_leak, pm_tune | return ratio at each split port by voltage and current injection, 0.1 Hz to 1 GHz; a ratio that is not positive and real at low frequency is refused; krum_fb's gate divider (`pg` over `pre_hi`) fitted as one doublet: its share of a fast step, its time constant, the resistance to `pre_hi`, and its DC ratio, which leakage to any other node would pull under 1 |
| startup | startup, startup_gain, startup_peaking | en rising, and a supply ramp with en high, against a channel started from its operating point; every bias node's and vtune's settling; the feedback's clamp: its release after `en`, `pre_hi` at the release against its end value, `pg` less `pre_hi` after it; then 25k e |
| linear | linear_range | the pair's transconductance along a slow ramp of `pre_hi` from the running channel's rest point over 1.2 times its full-scale step, with 1 nA; fails unless that step is within 30% of Q/Cf (Cf from the run's netlist at the corner) and the ramp starts within 10 mV of rest |
| overload | overload_return, overload_gain | 25k e, then 2.5 Me (ten times full scale) with 1 nA; time back within 2% FS, and 25k e probes every 150 us to 1 ms against the running gain: the gain's own return, and the probes from 0.9 ms on |
| enable | enable_return, enable_gain | a 2 us low glitch on `en`, which re-arms the feedback's clamp; `in` and `out` while `en` is low, time back within 2% FS, 25k e probes with the divider shorted and after the clamp's release, and what the release does to `out` and `pg` |
| leakstep | leakstep_departure, leakstep_gain | the leakage steps from 1 to 1.1 nA (100 ns edges); the output's departure, time back and 25k e probes |
| model | model_agree | a command bench: block runs of the front end, the feedback pair and the shaper give the model's card; the model and the transistor channel on 25k e (section 7) |
| mismatch | gain_mc, baseline_mc, pz_mc | 25k and 250k e on 16 fixed-seed samples; each term of the baseline |
| preamp (csa_preamp.toml) | preamp_step | the drawn preamplifier's charge step |
| krum_fb (krum_fb.toml) | pz_gain | the drawn feedback block's replica current gain |

Three planted faults are checked by `signoff run`: the tuning replica's
regulator referred to vss instead of `vref_sh` (`tests/faults/tune_trim_on_vss.patch`,
caught by the peaking row: the tune loop turns the trims off, so R1 and R2 are
their whole poly and the peaking leaves its window where the poly runs high), one replica unit's gate drawn on `vref_pre`
(`tests/faults/replica_gate_on_vref.patch`, caught by LVS), and Cf drawn
twice as long, W=12 L=25, in the schematic and the layout alike
(`tests/faults/cf_double_length.patch`, caught by the preamp_step row at
49.3 / 49.4 / 48.7 % at tt / ss_cold / ff_hot, extracted, CI run of commit
b0e058f).

The design review record is `doc/design_review.rst`; the design failures met
so far, with cause and fix, are in `doc/failures.md`; the crossings record is
`doc/crossings.md`; the recorded attempts at the feedback's linear range are
in `doc/attempts/linear_range/`.

## 7. Behavioural model and records

`model/dowsefe.va` is a continuous-time Verilog-A model of the channel with
the channel's pins (`in out ibias en vdd vss`), compiled by OpenVAF (`make
model`, into `build/model/dowsefe.osdi`) and loaded by ngspice with
`pre_osdi`. It holds no events. The preamplifier is a transconductor with one
pole that integrates onto Cf. The Krummenacher pair is a tanh of the `pre_hi`
excursion whose tail sets the current limit, its gate `pg` taking CA / (CA +
CB + the gates) of a fast change of `pre_hi` and returning to it through M22's
resistance, its `in`-side current is mirrored
back through a first-order low-pass (the leakage loop), and the PZ replica is a
scaled copy of the pair's current into `pz`. The shaper is C1 with R1 into an
OTA with R2 // C2, the `pre` follower has its gain, level and output
resistance, and the output follower its gain, level, a square-law compression
and the output low-pass. Noise sources at `in` (white and 1/f, parallel and
series) and at `pre`, the summing node and the follower are fitted to the
blocks' own .noise spectra.

The signoff bench `model` (`python3 -m dowsefe.characterise`, decks in
`benches/model/`) finds the parameters at each corner from block runs on that
corner's netlist, csa_preamp and krum_fb extracted: the front end (csa_preamp
with krum_fb in its loop) on 25,000 e with 1 nA, the feedback pair swept with
its mirror held and stepped with its low-pass free, its gate divider (copies
of CA and CB, and `pg` over `pre_hi` in an .ac of the block, whose doublet
gives M22's resistance and the gates' capacitance), and the shaper with the
output follower on two steps. It then runs the model and the transistor
channel on 25,000 e and prints `agree_pct` with every parameter (`p_NAME`),
the front end's tau_f, the pair's current limit, the shaper's time constants
and compression, and the model's ENC. Nothing is kept between runs. In the
clean-clone CI run of commit 1566b46 the figures were as follows.

| Corner | Gain, transistors / model (mV/fC) | Peaking, transistors / model (us) | ENC 1 nA, transistors / model (e) | agree_pct (%) |
|---|---|---|---|---|
| tt | 9.932 / 10.03 | 0.971 / 0.963 | 196 / 193 | 0.94 |
| ss_cold | 8.803 / 8.879 | 1.099 / 1.090 | 193 / 192 | 0.86 |
| ss_hot | 8.804 / 8.890 | 1.112 / 1.102 | 214 / 211 | 0.98 |
| ff_hot | 11.14 / 11.25 | 0.850 / 0.844 | 201 / 198 | 1.02 |
| ff_rc_high | 8.798 / 8.885 | 1.104 / 1.093 | 224 / 222 | 0.98 |
| ff_cold_hv | 11.28 / 11.38 | 0.838 / 0.833 | 177 / 174 | 0.95 |
| ff_cold_lv | 11.24 / 11.34 | 0.848 / 0.843 | 176 / 173 | 0.96 |

The model is characterised at 1 nA; with no leakage its ENC read about 10%
below the transistors' (166 against 183 e at tt, same run), because the pair's noise falls with
leakage in the transistors and not in the model. With
Cf drawn twice as long (the planted fault `cf_double_length`), the model bench
at tt read Cf 0.616 pF against 0.308 pF and a model gain of 5.00 mV/fC against
9.90, with the faulty transistors at 5.04 mV/fC (agree_pct 0.90; model bench on
a patched copy of commit 90f27b7, run outside CI).

The records run on the model, each with a transistor check at tt; both are in
`doc/records/`, made by `make inl-record` and `make rate-record` on commit
1566b46 (a clean tree). Each fails when its transistor check misses its bound,
and the datasheet leaves a failed record out. Over 60 log-spaced charges from
1,000 to 250,000 e, each 4 ms after the last on a channel back at rest, the
model's INL is 0.03 to 1.85% FS over the corners (worst at ff_cold_lv, 0 nA,
the 250,000 e charge low), under the 2% limit. It is larger than over the inl
bench's eleven evenly spread charges (1.16% FS at ff_cold_lv on the
transistors, section 2), probably because log-spaced charges crowd the small
end, where the line then fits best; the model was not run on the eleven at
that corner. Over those eleven at tt the model reads 0.419 and 0.409% FS
against the transistors' 0.421 and 0.414% (0 and 1 nA; bound 0.1% FS). The
count-rate record gives a gain that moves by less than 0.3% up to 200 kHz and
a baseline that moves against the pulses in proportion to the rate, since the
leakage loop takes up the mean signal current as it does leakage: it reaches
1% of the 25,000 e height at 7.4 to 10.3 kHz and 2% at 15 to 21 kHz. In a
burst at 50 kHz the transistors shifted by 1.54% and the model by 1.27%
(bound: within 20%).
