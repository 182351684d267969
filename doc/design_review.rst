Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements
and the plan. A second review of the revised plan followed. Both worked by hand calculation and
by reading the kit's models. Every finding below held for the plan, and the fix is in the
circuits and benches. The last column names the run that shows it, and says where that run is
still to come.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - VOUT taken straight from VBG and trimmed to 1.200 V keeps a slope near -100 uV/K,
       because the zero-TC VBG of the kit's pnp_05v5 and res_high_po is near 1.23 V.
     - serious
     - VBG stays at its own zero-TC value and a divider in bg_core scales it to 1.200 V.
     - pvt (slope_uv_per_k), trim27 (trim_code lands mid-range); the model's mean TC waits
       for the model
   * - DR2
     - OTA taps at 55% of R1 multiply the OTA offset by 25 to 27 at VBG, beyond the trim range
       for a quarter of the samples.
     - serious
     - Taps at about 30% of R1, an OTA pair of at least 300 um2 a device, trim range sized to the
       simulated spread.
     - trim27 over 30 mismatch samples (untrimmed_err_mv, trim_code)
   * - DR3
     - A 2.6 mV trim step cannot be built from res_high_po in series, because each device
       carries about 60 ohm of heads.
     - serious
     - An interpolating string of 32 segments in parallel across about 1 kOhm of the PTAT
       resistor.
     - trim27 code sweep (trim_step_mv, trim_monotonic)
   * - DR4
     - A 12 uS error amplifier cannot be biased at a 1.2 V common mode, and the second pole is
       lower than planned, so the margin comes out at 18 to 41 degrees.
     - serious
     - Loop recomputed with the real pass device, error amplifier gm near 38 uS.
     - loop at 0.1 and 2 mA, every corner (pm_deg, ugf_khz, gain_margin_db)
   * - DR5
     - A 200 um pass device cannot carry 2 mA at 1.62 V.
     - serious
     - Pass device of about 2 mm / 0.35 um, wide-swing output stage.
     - pvt at 1.62 V (pg_min_v)
   * - DR6
     - The undershoot estimate ignored the real pass device and was optimistic.
     - serious
     - A non-linear fast path on PG (replaced after the second review, case 2).
     - ldstep, every corner
   * - DR7
     - The sequencer clock keeps running while EN is low and spends the off-current budget.
     - serious
     - One kit clock gate, enabled by EN, feeds every flop.
     - ioff at 125 C with CLK at 4.4 MHz, every corner
   * - DR8
     - With EN high during the supply ramp, the timer runs before VDD is valid and READY
       leads VOUT.
     - serious
     - EN must stay low until VDD is valid, EN low clears every flop, every state reaches ON.
     - startup after 1 and 100 us off, enable (ready_margin_us), the logic reset test
   * - DR9
     - A start-up release on a voltage at TA can hand over inside the OTA offset band.
     - serious
     - Release on a replica of the core current.
     - startup, every corner
   * - DR10
     - Ideal current-sink loads pull VOUT below ground while the regulator is off.
     - minor
     - Loads are resistors or kit nfet mirrors that collapse near 0 V.
     - every transient bench

The figures of these runs, with the bench and corner of each, are in the results of the
README.

Second review
-------------

The second review read the revised plan. Each case was run on the blocks before it was entered
here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In BG the VREF clamp draws current through Rf from VDIV, so a start-up released on the
       driver current lets go at VBG near 0.5 V while the core still carries no current, and an
       adverse OTA offset holds VBG there when cold.
     - serious
     - ref_filter opens a transmission gate between VDIV and Rf while SS_N is low, and the
       start-up of bg_ota releases on the Q1 branch current, sensed as the drop VBG - TA
       across R1a, so no current into the divider or VDIV can end it early.
     - startup at every corner after 1 and 100 us off; the row startup_cold_mismatch
       (10 mismatch samples at -40 C); a block run with a 2 mV offset of either sign in
       series with TB at ss and ff, -40 and 125 C, with VDIV loaded by 200 kOhm (run
       outside signoff)
   * - 2
     - A common-gate fast path coupled by a small capacitor cannot move the 7.5 pC that PG
       needs within the 1 us edge.
     - serious
     - A DC-coupled pair with a 1:2 width ratio compares VOUT with VREF. Outside a dead zone of
       about 24 mV it sinks up to 25 uA from PG on a droop and sources up to 10 uA on a rise,
       in proportion to the excess. At rest its gm is under 0.3 uS against about 37 uS in
       the error amplifier.
     - ldstep at every corner; loop with the fast path in place
   * - 3
     - A pvt bench that trims at the row's supply hides the line error of a part with one code.
     - serious
     - The production trim is defined at 1.8 V, 27 C and 1 mA. pvt and burst search for the
       code there and keep it for every supply, load and temperature.
     - pvt at 1.62 and 1.98 V, burst
   * - 4
     - A 5 uA tail slews PG for about 11 us in RAMP, so VOUT lags VREF and READY can rise
       first.
     - serious
     - A 12 uA split tail with a 41 kOhm degeneration resistor, which keeps the gm near 37 uS.
       The enable bench prints READY's lead over settling, and a row of ours holds it
       positive with CLK at 4.4 MHz.
     - enable at every corner; the row ready_after_settle
   * - 5
     - The Miller capacitor from PG to VOUT limits the supply rejection at 100 kHz to about
       10 dB.
     - stretch row
     - Still open. Cc returned to the cascode source node was unstable with the 38 uS error
       amplifier (7 to 20 degrees). At 4.6 uS it was stable, but the offset over 12 mismatch
       samples grew to -33 to +36 mV, and the rejection stayed near 10 dB because PG follows
       only about half of VDD through the pass device's gate-drain capacitance. The plain
       Miller capacitor was kept, and the row is listed as open.
     - psrr at 0.1 and 2 mA, every corner (stretch row psrr_100k)

Review of the first circuit
---------------------------

The landed circuit was reviewed by simulation, with a fifth corner (sf_cold: sf, 1.62 V,
-40 C, res and cap high) added to the locked limits for case a. The cases below are those of
the bandgap and its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - a
     - At sf_cold the bandgap has a second operating state with VBG at 1.540 V and VOUT at
       1.322 V (+10%). Any event that lifts VBG can park it there, and a start-up from EN
       does not show it.
     - serious
     - The start-up comparator's pfet_01v8 mirror left DB near 0.5 V, so with VBG high the TA
       devices won and the start-up held the driver on. The mirror is now pfet_01v8_lvt
       (L = 4 um) with a 25 nA sink on DA against its leakage when hot.
     - bgpush at every corner (row bandgap_push_recovery: VBG lifted to VDD for 1 us, back
       within 2 mV of its level before; 0.004 to 0.063 mV, back within 1% in 1.3 to 1.8 us);
       a block run with VBG forced from 0 V to VDD at the five corners and sf and fs at -40
       and 125 C, 1.62 and 1.98 V, res and cap high and low (run outside signoff)
   * - c
     - The start-up bench settles VBG against its own final value, so a core that stalls near
       0.5 V or parks high passes.
     - serious
     - startup also prints VBG against 1.2392 V (typical part, 27 C, code 16), held within 4%.
       The corners span -0.7 to +0.1% and the mismatch sigma is 0.8%.
     - startup after 1 and 100 us off, every corner (row startup_level); 10 mismatch samples
       at -40 C (row startup_level_cold_mismatch); the planted fault fault_circuit
   * - f
     - The 27 C trim turns offset that is not PTAT into slope. Over 30 samples the slope
       followed the code at about 9.3 uV/K a step.
     - serious
     - The OTA was three quarters of the untrimmed variance (8.3 of 9.8 mV sigma at VOUT). A
       450 um2 pair, a 2 uA tail and W = 8 um loads bring it to 7.0 mV. The pair cannot grow
       further without losing the bandgap loop's margin or the 4 us start-up. The error
       amplifier (3 mV) is left to cells/ea.spice. See doc/offset_budget.rst.
     - offset, 100 mismatch samples at tt (own bench, no row); trim27 over 30 samples;
       bgloop and startup at every corner
