=============================
dowsefe design review record
=============================

The plan was reviewed before any circuit existed, by reading and hand
calculation, and reviewed again from the specification and the plan alone.
The first transistor cut was then reviewed from its netlists, benches and
corner runs, and the built channel (model, records and release) from its
runs; the column of channels was reviewed as a plan. Each case below states the failing case, its severity, the fix or
the reason for none, and the bench, row or test that covers it, with its
status in the clean-clone CI run of commit ed3e7bf (``signoff run
signoff/dowsefe.toml``: csa_preamp and krum_fb extracted, the other blocks
schematic, at tt, ss_cold, ss_hot, ff_hot and ff_rc_high). What stays open is
in ``signoff/pending``.

1. First review
===============

The table lists the cases found in the first plan and fixed in the plan
before design.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - An NMOS follower with its body on vss gains 0.80, and 1/Cf alone moves
       11.5% over the capacitor corners: gain lands under 8.5 mV/fC at the
       high-capacitance corners.
     - binding row
     - Followers with no body effect (the output follower a PMOS with its
       well on its source; the preamp's follower an NMOS with its body on its
       source, in a deep n-well); every factor but Cf centred.
     - ``gain`` row, pulses bench: 8.80 (ff_rc_high) to 11.28 (ff_cold_hv) mV/fC over seven corners, met (clean-clone CI run of commit 1566b46, core extracted).
       The preamp follower's gain is printed (``follower_ratio_fs``):
       0.983 to 0.984 at every corner.
   * - R2
     - R1 C1 moves +31% and -23% over corners, beyond the 20% peaking window.
     - binding row
     - R1 and R2 are kit poly, one segment of each shunted by a triode trim
       that ``ref_tune`` sets so that a replica obeys R x I_bias = V_REF
       (PNP bandgap).
     - ``peaking`` row: 0.836 (ff_cold_hv) to 1.113 (ss_hot) us over seven corners, met
       (clean-clone CI run of commit 1566b46, core extracted); 0.86 to 1.10 us over the
       crossings (doc/crossings.md, commit 60d840b).
   * - R3
     - pfet_01v8's threshold near -1.0 V leaves the pair and its mirror no
       headroom; ``pre_hi`` must also carry the leakage offset.
     - binding rows
     - lvt devices where the stack is tight; V_DS minima printed.
     - pulses prints the V_DS minima of the pair, mirror, tail, the preamp's
       load, cascode and follower, and the pair device on ``pre_hi``; the
       smallest at ss_cold: pair 0.26 V, tail 0.16 V, mirror 0.52 V, preamp load 0.22 V, cascode 0.26 V, follower sink 0.43 V, pair device on pre_hi 0.15 V.
   * - R4
     - With I_D/g_m 0.15 to 0.2 V the full-scale discharge needs 42 to 63%
       of the pair's current.
     - linear range
     - Degenerated pair. The pair runs in weak inversion with a diode on
       each source (about 2 nVt) and I_K = 2 nA; the PZ replica, a copy of
       the pair, carries its non-linearity into ``pz``.
     - ``linear_range`` row (linear bench): 22.9% at ss_cold to 40.6% at ff_rc_high against 84%, open, with
       three recorded attempts in doc/attempts/linear_range. The ``inl``,
       ``recovery`` and ``pz_mc`` rows that it protects are met.
   * - R5
     - Shaper resistor noise over budget at C1 = 10 pF.
     - ENC
     - C1 = 15 pF.
     - ``enc`` row: 194 (ss_cold) to 225 (ff_rc_high) e rms over the corners, met; R1's part is
       printed by the noise bench.
   * - R6
     - A replica made of C1/Cf copies of long devices hangs 10 to 28 pF on
       ``pre``.
     - peaking
     - Replica of 46 short unit cells (W=2 L=2) on ``pre_hi``.
     - ``peaking`` row, met; ``pz_gain`` row of krum_fb.toml on the drawn
       replica: 46.08, 46.48 and 45.22 at tt, ss_cold and ff_hot (44.6 to 47.4), met.
   * - R7
     - The bench diode follows ngspice's temperature law: 1 nA becomes 1.8 uA
       at 85 C and 2 fA at -40 C.
     - bench
     - Diode instance temperature fixed at 27 C (see also case S5).
     - Every bench with leakage prints ``leak_na`` and fails unless it is
       1 nA within 1%; met at every corner.
   * - R8
     - Loops buried in cells cannot be opened; the leakage loop's gain only
       falls.
     - stability
     - Split ports joined in the channel; where |T| stays under 1, 180
       degrees with the DC loop gain beside it.
     - stability bench: preamp 84 to 86, shaper 59 to 73, leakage 160 to 163 degrees, met.
   * - R9
     - A full replica carries twice the leakage imbalance to the shaper.
     - binding row
     - Replica injects only its pre_hi-side current, standing part removed by
       a sink from ``ik``.
     - ``leak_shift`` row: 10.9 to 11.3 mV at 85 C, met.
   * - R10
     - A follower inside the Cf loop adds a 1 to 3 MHz pole.
     - stability
     - Cf and the pair on ``pre_hi``; the follower drives only the shaper.
     - ``pm_preamp`` row: 84 to 86 degrees, met.
   * - R11
     - Long feedback devices on ``in`` move channel charge and leave a slow
       tail.
     - recovery
     - Pair device and mirror output on ``in`` are short on the drain side.
     - ``recovery`` and ``pz_mc`` rows: at most 6.5 us and at most 0.64% FS over 16 samples, met.
   * - R12
     - An inverted ``sho`` into an NMOS follower needs ``vref_sh`` above
       1.33 V at ss_cold, where the OTA has no room.
     - binding rows
     - pfet_01v8_lvt follower with its well on ``out``; ``vref_sh`` 0.70 V;
       OTA with an lvt input pair.
     - ``function``, ``gain`` and ``inl`` rows at every corner, met.

2. Second review
================

These cases were found by reading the plan and the specification again.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - S1
     - ``ref_tune`` has no ``vref_sh`` port, so its replica trim is referred
       to a rail while the shaper's trims work at 0.7 V: the replica and the
       shaper see different gate drive and tau moves +31%/-23% untuned.
     - binding row
     - ``ref_tune`` gets a ``vref_sh`` input and holds its replica trim at
       that potential, in the shaper's orientation.
     - A regulator in ``ref_tune`` holds the midpoint of the replica trim
       (drain on the poly side, body on vss, as in the shaper) at
       ``vref_sh``. The planted fault ``tune_trim_on_vss`` refers it to vss
       and is caught by the ``peaking`` row.
   * - S2
     - The start-up row compares ``out`` only with its own final value, so a
       dead reference or a latched baseline passes, and a supply ramp with
       ``en`` high is never run.
     - start-up
     - startup bench compares with a channel started from its operating
       point, then applies 25,000 e and judges gain and peaking; a second
       channel starts by a supply ramp with ``en`` tied high.
     - ``startup``, ``startup_gain`` and ``startup_peaking`` rows:
       at most 2.8 ms; 9.00 to 11.32 mV/fC and 0.871 to 1.148 us after start-up, met.
   * - S3
     - No row runs a full-scale charge with 1 nA of leakage; ``pre_hi`` can
       run out of headroom while every row passes.
     - binding rows
     - pulses and inl run each charge in two channels, 0 and 1 nA, at every
       corner, and print every figure for both, so the worse is judged.
     - pulses and inl benches, met; V_DS minima printed from the 1 nA
       channel.
   * - S4
     - The ``ref_tune`` loop's stability is never shown.
     - stability
     - ``ref_tune`` gets a split port and a row of 45 degrees at every
       corner with the real ``vtune`` load.
     - ``pm_tune`` row: the tune loop opened at ``vtg``/``vtune`` with the
       shaper's trims on ``vtg``, and the bandgap amplifier and the replica
       regulator inside ``ref_tune``, all printed as ``pm_tune_deg``:
       at least 61 degrees (ss_cold), met.
   * - S5
     - ngspice clamps EG to 0.1 eV, so the sensor diode gives 0.33 nA at
       -40 C and 1.87 nA at 85 C.
     - bench
     - ``temp=27`` on the diode instance.
     - Every bench with leakage fails unless the diode gives 1 nA within 1%
       (``leak_na``); met at every corner.

3. Review of the first transistor cut
=====================================

These cases were found in the first transistor cut, from its netlists,
benches and corner runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - V1
     - The bias-filter MOS resistors had their gates on vss and switched off
       at ss_cold (tens of GOhm): every ``pb`` copy collapsed and the bias
       took seconds to settle.
     - binding rows
     - Each filter device's gate is held by a diode-connected copy of the
       same device carrying 3 nA, so the filter is about n Vt / 3 nA at every
       corner (4 to 35 MOhm, 0.6 to 4.6 kHz). The preamp's slow positive
       loop at ss_cold was the dead filters; the lead at 1.8 to 4 kHz is the
       zero of the pair's conductance across Cf, not a fault.
     - power bench: the pb unit, shaper tail and output and buffer source
       currents at every corner, and each block's supply (preamp 77.5 uW, shaper 61.2, buffer 19.1, bias 11.2, ref_tune 7.4 at
       tt); startup bench: every bias node's settling (every node within 2 mV of the running channel by 1.4 ms at ss_cold), met;
       ``pm_preamp`` at ss_cold 83.9 degrees, met.
   * - V2
     - The preamp's PMOS output follower and its source, and the PMOS
       cascode, ran out of headroom at ss_cold with full scale plus 1 nA:
       ``pre`` tracked ``pre_hi`` at 75%, the replica over-cancelled.
     - binding rows
     - An NMOS follower with its body on its source, so ``pre`` sits below
       ``pre_hi`` and nothing above ``pre_hi`` needs room; budget at ss_cold:
       ``pre_hi`` 1.07 V at rest and 1.19 V at full scale, then 0.22 V for
       the cascode and 0.22 V for the load. The mirror on ``lp`` got wells on
       its sources and shorter degeneration diodes, so the pair device on
       ``pre_hi`` stays saturated.
     - pulses bench: V_DS minima (pair 0.26 V, tail 0.16 V, mirror 0.52 V, preamp load 0.22 V, cascode 0.26 V, follower sink 0.43 V, pair device on pre_hi 0.15 V); ``follower_ratio_fs`` 0.984 to
       0.985; ``inl`` at most 0.66% FS and ``recovery`` at most 6.5 us over the
       corners, met.
   * - V3
     - The stability bench opened the leakage loop backwards, so
       ``pm_leak`` was met on -T/(1+2T).
     - stability
     - The opening swapped; the phase margin refuses a return ratio that is
       not positive and real at low frequency.
     - tests/test_loop.py (a known loop and its reverse, and the phase limit
       both ways); ``pm_leak`` 160 to 163 degrees, met.
   * - V4
     - The baseline spread (15.6 mV sigma) came from ``vref_sh``, the buffer
       and the main pair's offset, set by small pfet_01v8_lvt devices.
     - binding row
     - ``vref_sh`` from a resistor into a large diode, a wide output follower,
       degenerated PZ and low-pass mirrors; the mismatch bench prints each
       baseline term.
     - ``baseline_mc`` 4.68 mV sigma over 16 samples, met.
   * - V5
     - ENC rose by only 72 e in quadrature from 0 to 1 nA, where 1 nA of
       shot noise alone gives about 105 e.
     - ENC
     - Explained by the noise bench's per-device parts: the tail's noise
       reaches ``in`` through the pair device's share of the tail current,
       which falls from 1/2 to 1/3 when 1 nA flows, and the kit's nfets in
       weak inversion show 1.6 to 2 times 2qI. I_K lowered to 2 nA, the shaper
       OTA's tail doubled and the output given a low-pass.
     - noise bench: ``enc`` 194 (ss_cold) to 225 (ff_rc_high) e rms over the corners, met; every
       device's part printed, with their rss checked against the total.

4. Review of the built channel
==============================

These cases were found in the built channel's release: its model, its
records and its sign-off. The status figures come from the sign-off run
named in section 2 of the README (the clean-clone CI run of commit b0e058f,
core extracted) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - W1
     - The model's INL record was its own compression fit, not the
       channel's (0.69% FS at tt against the transistors' 0.33 to 0.38%),
       and its transistor check had no bound.
     - record
     - The compression of the front end and of the shaper from block runs
       at four charges each; the records' transistor checks bounded (INL
       within 0.1% FS at the checked charges, the burst's baseline shift
       within 20%), a record that misses them fails and the datasheet leaves
       it out.
     - model bench, ``tools/records.py`` and its tests; both records rerun
       on the drawn core (``doc/records/``, status there).
   * - W2
     - ``linear_range`` stood at 22.9% (ss_cold) with the pair driven by the
       whole step of ``pre_hi``.
     - binding row
     - The pair device and its 46 replica units driven from ``pg``, a MIM
       divider (CA 0.4 pF over CB 2.2 pF) off ``pre_hi``; ``pg``'s DC path a
       pfet at V_DS = 0 whose gate a diode-connected replica holds at about
       2.5 pA; a start-up clamp from ``pg`` to ``pre_hi`` that bias_gen holds
       for 4.5 to 6 ms after ``en`` rises. krum_fb redrawn with all three.
     - linear bench: ``linear_range`` 91.0 (ss_cold) to 93.8% (ff_rc_high),
       met; stability bench: the divider's share 0.130 to 0.137 of a fast
       step, time constant 10.7 to 20.9 ms, resistance 3.1 to 6.3 GOhm, DC
       ratio 1.0003 to 1.0006; startup bench: release 4.5 to 6.0 ms after
       ``en``, ``pre_hi`` within 0.2 mV of its end value at the release.
   * - W3
     - The linear bench passed a latched operating point (``pre_hi`` at
       1.80 V, 0.003 mV of excursion, 100% printed) and started its ramp off
       rest.
     - bench
     - The ramp starts at the running channel's rest, read from its
       transient before the charge; the bench fails unless the step is
       within 30% of Q/Cf and the ramp within 10 mV of rest. Every channel
       bench checks its operating point against the running channel's
       levels (``dowsefe/rest.py``).
     - ``tests/test_post.py`` (the latched case fails, steps at 0.6 and
       1.4 Q/Cf fail), ``tests/test_rest.py``; the linear bench reads 97.7 to
       98.3% of Q/Cf, ramp start under 4 uV from rest.
   * - W4
     - Model parameters typed in or taken from the channel the model is
       compared with.
     - model
     - Each from a block run at the corner: ``a_pre`` and ``cin`` from the
       front end, ``c_out`` from the follower, ``idd`` from the supply split,
       ``scale`` to the pin current, and the divider's ``ca``, ``cb``,
       ``c_gate`` and ``r_pg`` from krum_fb's own run.
     - model bench: every parameter printed with its block run;
       ``model_agree``, status in the README.
   * - W5
     - No row for an overload, an ``en`` glitch or a leakage step.
     - project rows
     - Benches for each at every corner (``overload``, ``enable``,
       ``leakstep``) with project rows set from their figures with a margin;
       the divider's clamp, an lvt device, conducted with ``pre_hi`` at the
       supply after an overload and was made a standard-threshold device
       (failure 47).
     - overload_return, overload_gain, enable_return, enable_gain,
       leakstep_departure, leakstep_gain; status in the README.
   * - W6
     - The nets joining the two drawn cells carried no wire.
     - binding rows
     - The estimated loads kept on ``in`` (30 fF) and ``pre_hi`` (20 fF);
       ``pg`` stays inside krum_fb and is extracted.
     - ``spice/dowsefe_channel.spice``.
   * - W7
     - The crossings record predated the gain change; the tune loop's
       output device had 0.21 V left at ss_cold.
     - record
     - ``make crossings`` rerun; the pulses bench prints the tune output
       device's V_SD over its V_dsat.
     - ``doc/crossings.md``; ``tune_out_margin_v`` 0.10 (ss_hot) to 0.59 V
       (pulses).
   * - W8
     - ``pz_gain``'s window could not catch the one lost replica cell its
       comment named; records and datasheet named runs with uncommitted
       changes.
     - record
     - The comment says what the window catches (two lost cells, or a
       ratio error over 3% at tt) and that LVS catches one; the records
       refuse a tree with uncommitted changes, and the datasheet names its
       run and says when it had any.
     - ``signoff/krum_fb.toml``; ``tools/records.py`` and its tests.
   * - W9
     - INL 2.1% FS at ff, -40 C, low passives: the series trims ran under
       threshold there.
     - binding row
     - Each trim shunts a poly segment; fast-cold corners added.
     - ``inl`` row at ff_cold_hv and ff_cold_lv; status in the README.
   * - W10
     - The documents said en low turns every bias off (ref_tune's MU5 stays
       on) and did not say the rows are for charges at rest.
     - record
     - Both statements corrected.
     - README and datasheet, sections 2 and 6.

5. Review of the column plan
============================

The column of eight channels is not built yet (``column`` in
``signoff/pending``); the cases below were found in its plan, and each fix is
part of that plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - C1
     - A 10 us line period asks a mean current of 4 nA at full scale from a
       feedback that returns at most 2 nA.
     - plan
     - Line period 200 us or more; the column bench adds each charged
       channel's Q/T to its leakage.
     - column bench, rate record; open (not built).
   * - C2
     - The multiplexer's transmission gate nearly off at ss_cold.
     - plan
     - lvt devices in both switches; on-resistance printed from 0.85 to
       1.4 V.
     - column bench; open (not built).
   * - C3
     - The settling budget missed sf_buffer's output filter.
     - plan
     - The band-limit moves ahead of C_H; at most 5 kOhm between a follower
       and the column line.
     - column bench; open (not built).
   * - C4
     - A ``trig`` just after ``busy`` fell was accepted while the channel was
       not back.
     - plan
     - ``busy`` lasts the minimum line period; a ``trig`` inside it sets
       ``overrun``.
     - sequencer bench; open (not built).
   * - C5
     - ``conv`` and ``sel`` fell on the same edge.
     - plan
     - ``conv`` falls a cycle before ``sel``; the ADC's switch on the same
       kind of bridge.
     - column and sequencer benches; open (not built).
