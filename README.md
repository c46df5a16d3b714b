# dowsefe

dowsefe is a charge-sensitive readout channel for a thin-film a-Si:H X-ray
line sensor, on SKY130 with 1.8 V devices. It takes the charge of an n-i-p
sensor pixel (0.2 pF, leakage up to 1 nA) on its input, shapes it with 1 us
peaking at 10 mV/fC, and drives a 1 pF ADC sampling load. Its range runs from a
250 e rms noise floor to 250,000 e (40 fC). There is no reset switch and no
clock: a Krummenacher feedback pair discharges the feedback capacitor with a
constant current and sinks the sensor's leakage, and a scaled copy of that pair
cancels the pole-zero of the slow discharge in the shaper.

This is the first transistor-level cut. The whole channel works at the typical
corner; corners, the tuned shaper resistors, the drawn core and the model are
still to come, and everything open is listed in `signoff/pending`.

## 1. Block diagram

Each block is one xschem schematic in `xschem/`; the channel that joins them is
SPICE in `spice/dowsefe_channel.spice`.

```
               1 uA into ibias, en
                      |
              +-------v-------+  pb ncas pcas vref_pre vref_sh ik
              |   bias_gen    |------------------------------------+
              +---------------+                                    |
 sensor   +------------+ pre   +-------------+ sho  +-----------+  |
 0.2 pF   | csa_preamp |------>| crrc_shaper |----->| sf_buffer |-----> out (1 pF)
 0..1 nA  | PMOS input,|       | C1, R1, OTA,|      | lvt PMOS  |  |
 in ----->| Cf 0.31 pF |       | R2 // C2    |      +-----------+  |
          +-----+------+       +------^------+                     |
            in ^| pre_hi              | pz (PZ replica current)    |
          +-----v---------------------+------+                     |
          |             krum_fb              |<--------------------+
          | pair with diode degeneration,    |
          | low-pass mirror, 50-unit replica |
          +----------------------------------+
```

A charge pulls `in` down; `pre_hi` steps up by Q/Cf and decays as the pair
pushes current back into `in`. The shaped pulse at `sho` and `out` falls.

## 2. Results

The table below is `spec/table.md` of the CI run of this commit
(`signoff run signoff/dowsefe.toml`, schematic netlists, no layout). The
worst value over the corners is given, with the typical one beside it where it
differs; every figure comes from the schematic.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Events, 1k/25k/250k e (tt) | at least 3 | 3 | 3 (tt) | met |
| Events, every corner | at least 3 | 3 | 2 (ss_cold) | open |
| Charge gain | 8.5 to 11.5 mV/fC | 9.91 to 9.95 | 7.73 (ss_cold) | open |
| ENC, 1 nA, 0.2 pF | at most 250 e rms | 240 | 273 (ss_hot) | open |
| INL, 1k to 250k e | at most 2% FS | 0.06 | 8.0 (ss_cold) | open |
| Peaking time | 0.8 to 1.2 us | 1.03 | 1.51 (ss_cold) | open |
| Leakage baseline shift, 85 C | at most 25 mV | 15.4 | 16.7 (ss_cold) | met |
| Leakage gain change, 85 C | at most 3% | 0.53 | 0.65 (ff_hot) | met |
| Recovery after 250k e | at most 10 us | 6.8 | 42 (ss_cold) | open |
| Power (tt) | at most 220 uW | 149 | | met |
| Phase margin, preamp loop | at least 45 deg | 80 | 79 (ss_hot); none read at ss_cold | open |
| Phase margin, shaper loop | at least 45 deg | 77 | 74 (ff_hot) | met |
| Phase margin, leakage loop | at least 45 deg | 180 (DC loop gain 0.33) | 180 | met |
| Start-up | at most 10 ms | 2.2 | no value at ss_cold | open |
| Gain over 16 mismatch samples | 8.5 to 11.5 mV/fC | 9.87 to 9.98 | | met |
| Baseline spread, 16 samples | at most 10 mV (sigma) | 15.6 | | open |
| PZ residual, 16 samples | at most 2% FS | up to 1.97 | | met |
| Model against transistors | at most 3% | not built | | open |
| ENC, no leakage (stretch) | at most 150 e rms | 229 | | missed |
| INL (stretch) | at most 1% FS | 0.06 | 8.0 (ss_cold) | missed |

Figure 1 shows the three test charges at tt (`make` draws it from the pulses
bench; the picture is generated, not drawn by hand).

![pulses at tt](docs/pulses_tt.png)

## 3. Using the project

Two commands do everything, from a clone:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, netlists the leaves, simulates the channel at tt with 1,000, 25,000 and 250,000 e, prints the figures and writes `docs/pulses_tt.png` |
| `make check` | the tests: pytest on the measurement code, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |

The project needs, besides Python 3 (numpy, pytest, matplotlib, installed by
`make`): ngspice, xschem, the sky130A kit under `$PDK_ROOT`, and the sign-off
command `signoff`. `signoff` is the project's sign-off; its last line is the
verdict, and only SIGNOFF PASS is signed off. Until every row is met it ends
SIGNOFF OPEN, with each unmet row listed in `signoff/pending`.

While designing, one bench at one corner:

```
signoff sim signoff/dowsefe.toml pulses --corner tt
```

## 4. Ports

The channel's pins are given in the table below.

| Pin | Direction | Function |
|---|---|---|
| in | input | sensor node; the sensor sinks its charge and leakage from it |
| out | output | shaped pulse into the ADC sampling load (1 pF), about 1.19 V at rest, falling 10 mV/fC |
| ibias | input | 1 uA bias current, sunk to vss |
| en | input | 1.8 V CMOS enable; low turns every bias off and parks `out` at vss |
| vdd, vss | supply | 1.62 to 1.98 V |

The leaf ports follow the plan, with these differences: no block uses an NMOS
mirror gate, so `nb` is not a port of `bias_gen`, `csa_preamp` or
`crrc_shaper`; `crrc_shaper` has no `vtune` until `ref_tune` exists.

| Cell | Ports |
|---|---|
| csa_preamp | in pre pre_hi cf vdd vss pb ncas pcas |
| krum_fb | in pre_hi vref_pre ik lp lpg pz vdd vss |
| crrc_shaper | pre pz sho sfb vref_sh pb vdd vss |
| sf_buffer | sho out en pb vdd vss |
| bias_gen | ibias en pb ncas pcas vref_pre vref_sh ik vdd vss |

## 5. Verification

Each bench is a plain ngspice deck in `benches/`; its post script
(`python3 -m dowsefe.post BENCH`) turns what the deck wrote into figures. The
pulses, inl, noise and leakage benches run two channels, with 0 and 1 nA of
leakage, and print every figure for both, so both are judged. Every bench with
leakage checks that the sensor diode gives 1 nA within 1%.

| Bench | Rows | What it runs |
|---|---|---|
| pulses | function_tt, function, gain, peaking, recovery | 1k, 25k and 250k e at 5, 45 and 85 us; V_DS margins of the pair, mirror and tail |
| inl | inl, inl_stretch | nine charges, 1k to 250k e, 40 us apart |
| noise | enc, enc_stretch | .noise at `out`, 10 Hz to 100 MHz, over the 25k e height of the same run |
| leakage | leak_shift, leak_gain | 25k e with 0 and 1 nA, at 85 C |
| power | power | idle supply current from a transient |
| stability | pm_preamp, pm_shaper, pm_leak | return ratio at each split port by voltage and current injection |
| startup | startup, startup_gain, startup_peaking | en rising, and a supply ramp with en high, against a channel started from its operating point; then 25k e |
| mismatch | gain_mc, baseline_mc, pz_mc | 25k and 250k e on 16 fixed-seed samples |

The design review record is `docs/design_review.rst`, and the design failures
met so far, with cause and fix, are in `docs/failures.md`.
