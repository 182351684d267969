Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements
and the plan. A second review of the revised plan followed. Both worked by hand calculation and
by reading the kit's models. Every finding below held for the plan, and the fix is in the
circuits and benches. The last column names the run that shows it.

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
     - pvt (slope_uv_per_k), trim27 (trim_code lands mid-range), the model bench
       (tc_mean_ppm, row tc_box_mean); the divider was re-centred on the zero-TC value
       (doc/mismatch_temperature.rst)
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
     - trim27 code sweep, ``make trim_sweep`` (trim_step_mv, trim_monotonic)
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

The landed circuit was run at its own corners and at skewed and crossed corners outside CI,
with a fifth corner (sf_cold: sf, 1.62 V, -40 C, res and cap high) added to the locked limits
for case C1. Each case below was repaired or measured in the next work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At sf_cold the bandgap has a second operating state with VBG at 1.540 V and VOUT at
       1.322 V (+10%). Any event that lifts VBG can park it there, and a start-up from EN
       does not show it.
     - serious
     - The start-up comparator's pfet_01v8 mirror left DB near 0.5 V, so with VBG high the TA
       devices won and the start-up held the driver on. The mirror is now pfet_01v8_lvt
       (L = 4 um) with a 25 nA sink on DA against its leakage when hot.
     - bgpush at every corner (row bandgap_push_recovery: VBG lifted to VDD for 1 us, back
       within 2 mV of its level before; 0.001 to 0.026 mV, back within 1% in 0.97 to 1.71 us
       in an earlier release's CI run);
       a block run with VBG forced from 0 V to VDD at the five corners and sf and fs at -40
       and 125 C, 1.62 and 1.98 V, res and cap high and low (run outside signoff);
       `make crossings` at sf and fs (doc/crossings.rst)
   * - C2
     - DC loop gain 17.6 to 22.4 dB at ff, 1.62 V, 125 C and 2 mA, VOUT 15 mV under VREF, pvt
       at ff_cold and 1.62 V 1.53% with a slope of -37 uV/K. The fast path's rise source
       XMfrs, whose gate sits 31 mV below VDD while the rise mirror XMfmor is in triode,
       leaked 0.46 uA onto PG.
     - serious
     - XMfrs and XMfrd are pfet_01v8_hvt (leakage 1.5 nA there). Loop gain 46.4 and 47.2 dB at
       0.1 and 2 mA, pvt at ff_cold and 1.62 V 0.57% with +20 uV/K. The droop sink now holds
       the loop gain at 125 C near 45 dB at every process (doc/design_failures.rst).
     - the row loop_gain_fast_hot (loop at ff_cold moved to 125 C and 1.62 V, at least 40 dB);
       loop, ldstep, pvt, enable and iq at every corner; the crossings (doc/crossings.rst)
   * - C3
     - The start-up bench settles VBG against its own final value, so a core that stalls near
       0.5 V or parks high passes.
     - serious
     - startup also prints VBG against 1.2296 V (typical part, 27 C, code 16), held within 4%.
       The corners span -0.5 to 0.0% and the mismatch sigma is 0.8%.
     - startup after 1 and 100 us off, every corner (row startup_level); 10 mismatch samples
       at -40 C (row startup_level_cold_mismatch); the planted fault fault_circuit
   * - C4
     - burst searches the trim code on a second instance of ldo_analog, which under mismatch
       would be another part.
     - minor
     - Kept, and the limit is stated in the deck and the README. An operating point of the
       macro itself leaves the sequencer's flops undefined, so the search needs the copy. burst
       draws no mismatch samples, so the copy is the same part. Trimmed samples over
       temperature are covered by vout_pvt_mismatch, which trims each sample itself.
     - burst at every corner, nominal devices
   * - C5
     - After the undershoot VOUT rises above its settled level within 0.5 us; the release
       overshoot reaches 113 mV; VOUT climbs through RAMP in steps and dips below 0 V when
       RAMP starts.
     - minor
     - Measured and accepted, see the shapes below.
     - ldstep at every corner (overshoot_mv); runs of ldstep and enable outside signoff that
       print the shapes
   * - C6
     - The 27 C trim turns offset that is not PTAT into slope. Over 30 samples the slope
       followed the code at about 9.3 uV/K a step, and the mean box-method TC was 42 ppm/C.
     - serious
     - Each share was measured by its own run (doc/offset_budget.rst). The OTA was three
       quarters of the untrimmed variance (8.3 of 9.8 mV sigma at VOUT). A 450 um2 pair, a
       2 uA tail and W = 8 um loads bring it to 7.0 mV. The pair cannot grow further without
       losing the bandgap loop's margin or the 4 us start-up. The error amplifier's offset is
       2.31 mV sigma, about 5% of the variance, so the amplifier is not changed
       (doc/mismatch_temperature.rst).
     - offset, 100 mismatch samples at tt (own bench, no row); trim27 over 30 samples; the rows
       ea_offset_sigma (at most 3 mV) and vout_pvt_mismatch (10 samples trimmed at 27 C, 1.62
       and 1.98 V); `make pvt_mismatch` (30 samples at 1.8 V)
   * - Iq
     - iq printed one total, so the share of each block was not shown.
     - minor
     - iq also feeds a copy of each block from its own supply ammeter in the same deck and
       prints each block's current. The row stays the whole macro's current.
     - iq at tt (the row iq)
   * - Crossing
     - At ff, 1.62 V, 125 C with res and cap high, READY rose 0.14 us before VOUT settled
       within 1% with CLK at 4.4 MHz.
     - serious
     - Rf from 160 to 130 kOhm. The margin there is 0.72 us in the last crossings run, on the
       repaired bandgap and the extracted core. In an earlier release's CI run the
       smallest margin at 4.4 MHz at the locked corners is 1.07 us (sf_cold), the longest enable
       time 11.31 us, and the overshoot stays under 0.001%.
     - enable in `make crossings` (doc/crossings.rst); enable and ready_after_settle at every
       corner

Shapes of C5, after the C2 fix:

- Rebound after the undershoot: VOUT rises 16 mV (tt), 35 mV (ss_hot) and 36 mV (ss_cold) above
  its settled 2 mA level within 0.5 us of its minimum, while the load is still ramping, and is
  back within 1 mV before 8 us (ldstep run outside signoff). The droop sink lets go only when
  VOUT is back inside its dead zone, so PG overshoots a little. Accepted, because the rebound
  is a third of the undershoot, which the undershoot row already bounds.
- Release overshoot: 109 mV at ss_hot, 86 mV at tt, 75 mV at ff_cold and ss_cold (ldstep), and
  up to 128 mV at the crossings. The high-Vt rise source is slower than the old one at tt
  (76 mV before) and faster at ss_hot (113 mV before). Accepted, because it is no row, VOUT
  stays under 1.33 V, well inside what the 1.8 V devices of the domain bear, and the load of
  the domain has just fallen.
- Steps through RAMP: VOUT follows VREF 20 to 45 mV behind, and the droop sink fires each time
  the lag passes its dead zone, giving steps of 30 to 65 mV about 0.4 us apart at tt and 35 mV
  at ff_cold, until the lag stays under 25 mV about 2 us into the ramp (enable at 3.6 MHz, run
  outside signoff). VOUT never falls, and READY still rises after settling. Accepted.
- Dip when RAMP starts: -19 mV (tt), -21 mV (ff_cold), -16 mV (ss_hot) (enable, 3.6 MHz, 2 mA,
  run outside signoff). PG falls about 0.7 V through the 20 pF Miller capacitor into the
  500 pF domain before the pass device conducts. Accepted, because the pull-down's junction
  stays about 0.5 V from forward bias and the domain waits for READY.

Review of the second-release plan
---------------------------------

The plan for the chopped bandgap OTA was reviewed by hand from the kit's model cards and the
netlists of the first release. The cases below were worked through on the chopped circuit.
The first chopped circuit missed its residual budget (R3), and the revised circuit of the
next section (C12) replaced it. The chopped mode is now the production mode.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An output chopper that swaps only the self-cascode drains leaves the loads' offset,
       0.24 mV sigma of the 0.42 mV, unchopped.
     - serious
     - The branch nodes beyond the loads (BA, BB) swap between OUT and DMX, so the mirror's
       diode moves from one load to the other. Over 30 samples at tt the offset is 0.436 mV
       sigma in phase 1 and 0.443 mV in phase 2, and the mean of the two phases is 0.7 uV
       with a sigma of 21.6 uV, so the pair's and the loads' offsets are both modulated.
     - offset in both static phases, 30 mismatch samples at tt, seed 1 (signoff sim, outside
       CI); the row vout_trimmed_27c (30 samples, mean of the static phases)
   * - R2
     - Standard-threshold switches do not conduct at sf and ss, 1.62 V, -40 C.
     - serious
     - Every chopper switch is a transmission gate of nfet_01v8_lvt (W = 2 um, L = 0.15 um)
       and pfet_01v8_lvt (W = 2 um, L = 0.35 um), eight alike on each side, so TA and TB see
       the same resistance and junction load.
     - bgloop in both phases at every corner (52.9 to 63.9 degrees); startup at codes 0, 16
       and 31 at every corner; pvt at 1.62 V
   * - R3
     - The mean of two static phases misses the charge that the chopper moves, and OUT sits
       40 mV below DMX.
     - serious
     - The first chopped circuit levelled OUT and DMX to within -2 to +15 mV, which was not
       enough: its chopped VOUT sat up to 16 mV from the static mean. The output choppers
       now sit at the cascodes' sources (C12), and the transient row chop_mean_difference
       compares the chopped VOUT with the static mean at every corner.
     - chopmean at every corner and over 10 samples; make chop_residual and
       make chop_corners
   * - R4
     - One trim code for both modes, and a chopper that stops or changes mode within a
       burst, bring the OTA offset back at VOUT.
     - serious
     - CHOP passes a kit latch while EN is low and is held from EN rising. The chopper has a
       divider of its own, now at CLK/8, cleared to phase 1 by EN, and holds phase 1 in OFF, BG
       and continuous mode. Each mode has its own trim, and the datasheet states the cost of
       a stopped CLK in chopped mode.
     - logic (CHOP changed in mid-burst both ways, CLK stopped after READY and restarted,
       phases complementary at CLK/8); trim27 over 30 samples at tt in chopped mode (the
       binding row) and over 10 samples in continuous mode
   * - R5
     - The first release misses the new margin and start-up budgets, and CI has no room for
       the new benches.
     - serious
     - In the first chopped circuit (R6 has the revised one), CTA and CM were both 0.39 pF and
       the start-up pull on OUT 8 uA. The bandgap margin was
       at least 52.9 degrees in both phases (budget 52). EN to VBG was at most 3.94 us over
       codes 0, 16 and 31 (ss_hot, code 31, 1 us off), which met the 4 us row and missed
       the 3.2 us budget. CI time is held by the changes of C9.
     - bgloop and startup at every corner in CI; the CI time in the README

Review of the first release
---------------------------

The first release was run from a clean clone, read as netlists and waveforms, and run at the
extreme trim codes and at skewed corners outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C7
     - After the 2 to 0.1 mA release at ss_hot VOUT rises 109 mV and then falls 37 mV below
       its settled level, because the rise path holds PG near VDD until VOUT is back inside
       its window.
     - minor
     - The rise source XMfrs is 12 times its diode instead of 50 times. The dip is 4.1 to
       13.8 mV over the corners and the release peak 74.6 to 129.5 mV (ldstep, signoff sim
       at the five corners before the CI run).
     - ldstep at every corner (rows release_dip, at most 20 mV, and release_rise, at most
       150 mV)
   * - C8
     - The start-up row runs at code 16 only, and code 31 takes 4.19 us at sf_cold.
     - serious
     - startup takes the trim code as a parameter, and its level reference follows the code.
       After the chopper's retune the worst is 3.94 us (ss_hot, code 31, 1 us off).
     - rows startup_code_ends and startup_level_code_ends (codes 0 and 31, 1 and 100 us off,
       every corner) beside startup and startup_level at code 16
   * - C9
     - CI took 29.7 minutes on 8 cores and about 10,600 core-seconds; iq alone ran 18.7
       minutes for its copies of the blocks.
     - serious
     - iq runs the macro alone, over four chopper periods from 16 us, and its breakdown is
       make iq_blocks. The macro's transient benches use the KLU solver (burst at tt 1012 s
       before, 571 s after, same figures). trim27 sweeps the code in one phase. .ci/run
       prints the wall and core time of make check.
     - the CI time in the README
   * - C10
     - tcl/drift.tcl cannot read a column from a print that ngspice splits into pages.
     - minor
     - Pages that follow a full one are joined by index. A page with another row count or a
       garbled cell fails.
     - tests/drift.test (cases on tests/cases/drift_wide*.log)
   * - C11
     - make burst fails on a fresh clone because it does not draw the core that it
       simulates.
     - serious
     - Every make target that simulates builds the drawn core, the sequencer netlist and the
       model first (make sim, which make burst and make iq_blocks call).
     - .ci/run runs make sim on the ioff bench from a clean tree before make check

Review of the chopped bandgap amplifier
---------------------------------------

The first chopped bg_ota was held chopped for 40 periods in a bench that saves the OTA's
nodes, and the CI of the second release was run from a clean clone on another machine. The
revised plan (output choppers at the cascode sources) was then read against the netlist and
its recorded failures. Every case below was run on the revised circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C12
     - The output chopper swaps the two high-impedance branch nodes, which sit at the output's
       and the mirror's levels, so the moved diode relaxes through every half period and the
       chopped VBG sits up to 19 mV below the mean of the static phases (sf_cold).
     - serious
     - A cascode on each branch. The pair's drain currents swap at the NMOS cascodes' sources
       and the loads' at the PMOS cascodes' sources, so OUT and DMX never swap. The residual
       that remained followed the input switches' charge and the chopper frequency, so the
       input switches are W = 1 um and the chopper runs at CLK/8. Over 30 samples at tt the
       residual is -11.4 uV mean and 19.1 uV sigma at the OTA input (budget 30 uV). A part
       with a 3-sigma offset sits 0.04 to 0.29 mV from its static mean at VOUT over the five
       corners, against the row's 0.2 mV, so chop_mean_difference and its mismatch row stay
       pending with their attempts (doc/design_failures.rst).
     - chopmean at every corner and over 10 samples; make chop_residual (30 samples, seed 1)
   * - C13
     - The chopped-mean row read a transient when cold: its window still moved by 2 to
       2.5 mV after period 8.
     - serious
     - chopmean takes a second window 20 periods after the first and prints the difference,
       held by the row chop_window_drift (at most 0.02 mV). The means are integrals over
       whole periods at VDIV, ahead of the slower filter section, and the bench runs at
       reltol 1e-4, because the default put the chopped mean millivolts off.
     - chopmean at every corner (row chop_window_drift)
   * - C14
     - make check took 30,592 core-seconds on another 8-core machine of this kind, three times
       the figure quoted from this one, which would take a 2-core machine about three hours.
     - serious
     - trim27 sweeps its codes only in make trim_sweep. The trim search keeps the VOUT of
       every code it measures, the model bench searches its samples in step, and the DC benches
       skip the direct operating-point attempt. burst runs its trim in a deck of its own and,
       waking at 2 mA with CLK at 4.4 MHz, also holds READY's margin, so enable runs at
       3.6 MHz only. iq averages from 13.5 us. Looser step control upset the sequencer
       (doc/design_failures.rst). The chopped production mode costs more than these cuts
       save, and the budget is missed: 19,561 core-seconds in the clean-clone run of the README
       (10,896 in the previous release's).
     - the CI time in the README
   * - R6
     - Start-up and the bandgap margin cannot both be met while DGR slews from VDD on 2 uA.
     - serious
     - With EN low the PMOS cascodes' gates sit at VDD and DMX and DGR are parked low. Two
       kicks bring the cascode biases up until the start-up releases, and about 150 kOhm in
       series with CM (0.34 pF) damps the return after the start-up overshoot. The bandgap
       margin is at least 65.3 degrees in both phases (budget 52). EN to VBG is at most
       3.99 us over codes 0, 16 and 31, which meets the 4 us rows and misses the 3.2 us
       budget in 13 of the 30 cases at ss_hot, ss_cold and sf_cold (CI run of the README).
     - bgloop and startup (codes 0, 16 and 31) at every corner
   * - R7
     - The slower filter section keeps the chopper ripple of the instant when READY rises.
     - serious
     - C2 is two halves of 5 pF. The sequencer raises ON_LATE on the chopper edge after READY,
       and each half leaves the soft start on its own edge, so their average is the chopped
       mean whatever the ripple's shape. A switched 29 kOhm in the first section keeps its
       time constant once the first half has left, and R2 is 4 MOhm (4 kHz) against the
       ripple. For a part with a 3-sigma OTA offset the step is at most 0.176 mV and the
       ripple at most 0.212 mV at VOUT.
     - chopmean at every corner (rows chop_ready_step and chop_ripple); logic (ON_LATE in both
       modes)
   * - R8
     - The plan's CI budget dropped the 2-core limit.
     - serious
     - One chopped transient a corner serves the chopped mean, the window drift, the ripple
       and the step at READY, and chop_residual is folded into it. The budget is the
       6,000 core-seconds of C14.
     - the CI time in the README
   * - C15
     - With CLK at 4.4 MHz the chopped bandgap recovered slowly from the soft start, and VOUT
       left 1% at 15.2 us (ss_cold).
     - serious
     - Input pair 300 um2 instead of 450 um2.
     - burst at every corner (enable_time_fast_clock, ready_after_settle)
