=============================
dowsefe design review record
=============================

The plan was reviewed before any circuit existed, by reading and hand
calculation, and reviewed again from the specification and the plan alone.
Each case below states the failing case, its severity, the fix or the reason
for none, and the bench, row or test that covers it. Status is that of the
first transistor cut at the typical corner (schematic, ``signoff run`` in CI);
corner status is in ``signoff/pending``.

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
     - Covered by, and status at tt
   * - R1
     - An NMOS follower with its body on vss gains 0.80, and 1/Cf alone moves
       11.5% over the capacitor corners: gain lands under 8.5 mV/fC at the
       high-capacitance corners.
     - binding row
     - Followers with the well on their source (PMOS, lvt); gain centred near
       10 mV/fC at tt.
     - ``gain`` row, pulses bench: 9.91 to 9.95 mV/fC at tt, met. Missed at ss_cold
       (pending).
   * - R2
     - R1 C1 moves +31% and -23% over corners, beyond the 20% peaking window.
     - binding row
     - Shaper resistors tuned against a PNP reference by ``ref_tune``.
     - ``peaking`` row: 0.99 us at tt, 1.13 us at ss_hot, 0.87 us at
       ff_hot with ``ref_tune`` tuning R1 and R2 (pulses bench). ss_cold is
       not measured while the channel's operating point fails there
       (pending); with the bias filters bypassed in a scratch run it is
       1.13 us.
   * - R3
     - pfet_01v8's threshold near -1.0 V leaves the pair and its mirror no
       headroom; ``pre_hi`` must also carry the leakage offset.
     - binding rows
     - lvt devices where the stack is tight; V_DS margins printed.
     - pulses prints ``vds_pair_min_v``, ``vsd_mirror_min_v``,
       ``vds_tail_min_v``: 0.61, 0.48, 0.24 V at tt. The mirror stack did
       not fit at ss_cold in the first cut and latched the channel
       (docs/failures.md, entry 6); the latch is gone.
   * - R4
     - With I_D/g_m 0.15 to 0.2 V the full-scale discharge needs 42 to 63%
       of the pair's current.
     - linear range
     - Degenerated pair. In this cut the pair runs in weak inversion with a
       diode on each source (about 2 nVt); the full-scale step is beyond its
       linear range and the PZ replica, a copy of the pair, carries the
       non-linearity into ``pz``.
     - Not met as a rule of the specification; the ``inl`` and ``recovery``
       rows judge the result (INL 0.06% and recovery 6.8 us at tt). Listed in
       ``signoff/pending`` as ``linear_range``.
   * - R5
     - Shaper resistor noise over budget at C1 = 10 pF.
     - ENC
     - C1 = 15 pF.
     - ``enc`` row: 240 e rms at tt, met; missed at ss_cold and ss_hot
       (pending).
   * - R6
     - A replica made of C1/Cf copies of long devices hangs 10 to 28 pF on
       ``pre``.
     - peaking
     - Replica of 50 short unit devices (W=1 L=1) on ``pre_hi``, about 0.1 pF.
     - ``peaking`` row at tt, met.
   * - R7
     - The bench diode follows ngspice's temperature law: 1 nA becomes 1.8 uA
       at 85 C and 2 fA at -40 C.
     - bench
     - Diode instance temperature fixed at 27 C (see also case S5).
     - Every bench with leakage prints ``leak_na`` and fails unless it is
       1 nA within 1%: 1.001 nA at tt, met at every corner.
   * - R8
     - Loops buried in cells cannot be opened; the leakage loop's gain only
       falls.
     - stability
     - Split ports joined in the channel; 180 degrees printed with the DC
       loop gain where |T| stays under 1.
     - stability bench: 80, 77 and 180 (DC gain 0.33) degrees at tt, met.
   * - R9
     - A full replica carries twice the leakage imbalance to the shaper.
     - binding row
     - Replica injects only its pre_hi-side current, standing part removed by
       a sink from ``ik``.
     - ``leak_shift`` row: 15.4 mV at 85 C, tt, met at every corner.
   * - R10
     - A follower inside the Cf loop adds a 1 to 3 MHz pole.
     - stability
     - Cf and the pair on ``pre_hi``; the follower drives only the shaper.
     - ``pm_preamp`` row: 80 degrees at tt, met; no margin can be read at
       ss_cold (pending).
   * - R11
     - Long feedback devices on ``in`` move channel charge and leave a slow
       tail.
     - recovery
     - Pair device and mirror output on ``in`` are short (L 1 and 2 um).
     - ``recovery`` and ``pz_mc`` rows: 6.8 us at tt and at most 1.97% over
       16 mismatch samples, met.
   * - R12
     - An inverted ``sho`` into an NMOS follower needs ``vref_sh`` above
       1.33 V at ss_cold, where the OTA has no room.
     - binding rows
     - pfet_01v8_lvt follower with its well on ``out``; ``vref_sh`` 0.70 V;
       OTA with an lvt input pair.
     - ``function``, ``gain`` and ``inl`` rows at ss_cold: the channel works
       there, gain and INL miss (pending).

2. Second review
================

These cases were found by reading the plan and the specification again. Each
held for the plan; the column on the right says how it now stands.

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
     - Built: the regulator in ``ref_tune`` holds the midpoint of the
       replica trim (two halves, drain on the poly side, body on vss, as in
       the shaper) at ``vref_sh`` within 0.4 mV at every corner.
   * - S2
     - The start-up row compares ``out`` only with its own final value, so a
       dead reference or a latched baseline passes, and a supply ramp with
       ``en`` high is never run.
     - start-up
     - startup bench compares with a channel started from its solved
       operating point, then applies 25,000 e and judges gain and peaking;
       a second channel starts by a supply ramp with ``en`` tied high.
     - ``startup``, ``startup_gain`` and ``startup_peaking`` rows: 2.2 and
       2.1 ms, 10.09 mV/fC, 1.04 us at tt. At ss_cold the three channels end
       at different output levels (pending).
   * - S3
     - No row runs a full-scale charge with 1 nA of leakage; ``pre_hi`` can
       run out of headroom while every row passes.
     - binding rows
     - pulses and inl run each charge in two channels, 0 and 1 nA, at every
       corner, and print every figure for both, so the worse is judged.
     - pulses and inl benches; V_DS margins printed from the 1 nA channel.
   * - S4
     - The ``ref_tune`` loop's stability is never shown.
     - stability
     - ``ref_tune`` gets a split port and a row of 45 degrees at every
       corner with the real ``vtune`` load.
     - ``pm_tune`` row, stability bench: the tune loop opened at
       ``vtg``/``vtune`` with the shaper's trims on ``vtg``, and the bandgap
       amplifier and replica regulator inside ``ref_tune``, all printed as
       ``pm_tune_deg``: at least 68 deg at tt, 67 at ss_hot and ff_hot. Not
       read at ss_cold while the operating point fails there.
   * - S5
     - ngspice clamps EG to 0.1 eV, so the sensor diode gives 0.33 nA at
       -40 C and 1.87 nA at 85 C.
     - bench
     - ``temp=27`` on the diode instance.
     - Every bench with leakage fails unless the diode gives 1 nA within 1%
       (``leak_na``); met at every corner.
