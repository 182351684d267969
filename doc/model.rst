Verilog-A model
===============

model/livewake_ldo.va describes the macro as the bandgap's equations and the regulator's loop.
OpenVAF compiles it into build/model/livewake_ldo.osdi (`make model`, part of `make check`),
and ngspice loads it with pre_osdi. The model bench compiles its own copy into its run folder
on every run. The model is continuous in time and uses no cross, timer,
transition, idtmod or absdelay. Every parameter of the nominal part is fitted by
model/model_bench.tcl from block runs of the same corner, so the model is only ever used with
the parameter file of the run that made it.

The sequencer is not part of the model. Its outputs are inputs of the model, and the records
below drive them from rtl/ldo_seq.sv in Icarus.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - supply of the macro, which also sets the logic threshold (VDD/2) of every input
   * - VOUT
     - output
     - regulated output; the 500 pF domain capacitance and the load are outside
   * - EN_BG
     - input
     - bias and bandgap on
   * - EN_EA
     - input
     - error amplifier, fast path and bleeder on; low holds PG at VDD
   * - SS_N
     - input
     - low holds VREF at 0 V, high lets it follow VDIV through Rf Cf
   * - PD
     - input
     - pull-down on VOUT
   * - TRIM0 to TRIM4
     - input
     - trim code, as on the macro

The code comes in on five pins rather than as a parameter. The model then drops into a deck
in place of the macro with the same trim pins, and a table of samples and codes only ties pins
to VDD or ground. Each pin is read through a tanh of 20 mV around VDD/2, so a static code is
exact and the model stays smooth.

Bandgap
-------

One pnp_05v5_W3p40L3p40 unit follows the saturation-current law, written for the emitter
current because the core's resistors carry emitter current:

   VBE(I, T) = n VT ln(I/IS) - XTI VT ln(T/T0) - EG (T/T0 - 1),   T0 = 300.15 K

Q1 is one unit and Q2 eight. The core resistors are taken as ratios of R1 = R1A + R1B,
scaled by R1 (1 + TC1 dT + TC2 dT^2) with dT = T - T0:

- R1A = a R1 and R1B = (1 - a) R1 on the Q1 branch,
- R2top(k) = (b0 + bstep k) R1 (1 + TCtap dT), the part of the Q2 string above the tap that
  code k selects for TB,
- R2rest(k) = (B - b0 - bstep k) R1 (1 + TCtrack dT + TCtrack2 dT^2), the rest of R2 and R3,
  with B = (R2 + R3)/R1.

With the OTA holding V(TA) - V(TB) at its offset Vos, the balance is

   VBG = VBE1(I1) + I1 (R1A + R1B)

   VBG = VBE2(I2) + I2 (R2top + R2rest),   VBE2 with 8 IS (1 + eQ2)/(1 + eQ1)

   I2 R2top - I1 R1A = Vos

The model solves the last two lines for I1 by twelve Newton steps from 1 uA, which converge
because the residual is nearly linear in I1, and takes VBG from the first. The IS mismatch
eQ1, eQ2 enters only the ratio in Delta-VBE, so it is a PTAT error that the trim removes. A
gradient (Q1 warmer than Q2 by dTg) evaluates each VBE at its own temperature.

The divider gives VDIV = d (1 + TCd dT)(1 + ed) VBG. Vos is the nominal OTA offset, a
quadratic in dT, plus a mismatch term. The bandgap turns on through two equal poles (tau_bg
each) and VREF follows VDIV with the time constant of Rf Cf while SS_N is high.

The two TCs of the Q2 string are needed because the short trim resistors (the 7 um section and
the 7.5 um segments) carry a larger share of contact head, which has its own TC, so the Q2
string does not track R1. Without them the model missed the forced core by 4.5 mV at 125 C.

Regulator
---------

- Error amplifier: a current Imax tanh(gm (VREF + Vea - VOUT)/Imax) out of PG, and gm/A times
  (V(PG) - VDD/2) for its finite gain A. Vea, the nominal offset, is a quadratic in dT plus a
  mismatch term, fitted with the same VDD/2 reference so that VOUT at 1 mA is exact.
- PG carries the Miller capacitor to VOUT and the rest of its capacitance to ground.
- Pass device: K softplus(VSG - Vth)^2 with a 30 mV softplus, K and Vth quadratic in dT.
- Fast path: no current until VOUT is a window away from VREF, then a transconductance that
  saturates at a largest current. Droop (PG pulled down) and rise (PG pulled up) have their
  own window, transconductance and current. A softplus of 1 mV rounds the corner and leaves
  less than 1 pA at rest.
- Bleeder while EN_EA is high, collapsing below about 50 mV, and the pull-down while PD is
  high.

Parameters and block runs
-------------------------

model/model_bench.tcl runs seven small decks through the corner's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, in which bg_core is the extracted layout and the other blocks are
schematics. Each deck is written to the run folder with its log, and runs through
tcl/ngspice.tcl, the runner and log parser of the production trim (doc/production_trim.rst).
A deck fails on a non-zero exit, an error line, a failed measure, an operating point that fell
back to a transient one, a garbled or infinite value and a missing name.

.. list-table:: Block runs
   :header-rows: 1

   * - Deck
     - Circuit
     - What is read
   * - core
     - bg_core with VBG forced by a source, swept 1.00 to 1.50 V
     - the balance V(TA) = V(TB) for every code at 27 C and over -40 to 125 C at code 16;
       the slope of V(TA) - V(TB) there; VDIV and the current drawn
   * - devices
     - one pnp unit at the Q1 current and one at the current of a Q2 unit, following half
       the current of the forced core over temperature; one core resistor unit
     - VBE over temperature; the unit resistance
   * - bandgap
     - bias, bg_ota and bg_core on at code 16, loaded by ref_filter, CH1 and CH2 through
       1 kOhm
     - V(TA) - V(TB) over temperature (OTA offset), in phase 1 in continuous mode and as the
       mean of the two static chopper phases in chopped mode
   * - bandgap_wake
     - the same in chopper phase 1, EN through 1 kOhm with 10 ns edges, at the corner's
       temperature
     - first time VBG reaches 99% of its final value
   * - regulator
     - bias, ea and pass_stage with VREF from a source at the core's VDIV, loads of 600 Ohm,
       1.2 kOhm and 12 kOhm
     - VOUT - VREF and PG over temperature
   * - amplifier
     - ea with PG and FB held; pass_stage with PG and VOUT held
     - gm and largest output current of ea; PG capacitance by AC at 1 MHz with VOUT and with
       PG driven; bleeder current; fast-path current with VOUT swept 150 mV either side
   * - filter
     - ref_filter with VDIV from a source, SS_N through 1 kOhm
     - 63% time of VREF

.. list-table:: Parameters
   :header-rows: 1

   * - Parameters
     - From
   * - pnp_n, pnp_is, pnp_xti, pnp_eg
     - devices, linear least squares over both currents and 13 temperatures
   * - r1, r_tc1, r_tc2
     - devices: ten resistor units at 27 C, and a quadratic over temperature
   * - tap_a, tap_b0, tap_b_step, branch_b, tap_tc, tracking_tc, tracking_tc2
     - core: least squares on VBG at balance (32 codes and 13 temperatures) and the gain
       from the OTA input to VBG (the inverse of the slope)
   * - divider, divider_tc
     - core: VDIV/VBG at balance over temperature
   * - ota_offset_0, _1, _2
     - bandgap: quadratic over temperature
   * - ea_gain
     - regulator at 27 C: PG step over VOUT step between 0.1 and 2 mA
   * - ea_offset_0, _1, _2
     - regulator at 1 mA, less (PG - VDD/2)/A, quadratic over temperature
   * - pass_k_*, pass_vth_*
     - regulator: square law through the 1 and 2 mA points (load plus bleeder) at each
       temperature, then quadratics
   * - ea_gm, ea_current, pg_capacitance, miller_capacitance, bleed_current
     - amplifier, at the corner's temperature
   * - droop_*, rise_*
     - amplifier: least squares on each side of the fast-path sweep
   * - bg_tau
     - bandgap_wake: the 99% time over 6.64, the 99% time of two equal poles
   * - ref_tau
     - filter

The mismatch parameters (is_q1_error, is_q2_error, r1a_error, r1b_error, r2_top_error,
r2_bottom_error, divider_error, ota_mismatch, ea_mismatch) are zero for the nominal part, and
so are tracking_tc beyond its fitted value and the gradient.

The fit residuals are printed by every run (pnp_law_worst_mv, core_fit_worst_mv,
bandgap_fit_worst_mv). At tt the VBE law is within 0.09 mV, the core balance within 0.75 mV
and the bandgap block within 0.67 mV. The largest core residue is at 125 C, where the forced
core turns up by 0.7 mV over the last 15 K and the model does not.

Agreement with the transistors
------------------------------

The transistors are ldo_analog with the extracted core in benches/ldo_dc.inc, the DC circuit
that pvt and trim27 run, in the mode of ::blocks::chopped: phase 1 in continuous mode, the
production mode and the default, or the mean of the two static chopper phases. The kit's
tie cell is copied into the run folder, because the command bench's netlist holds only the
listed blocks. The code is the production trim's: ::trim::search of tcl/trim.tcl measures each
code that it asks for with ::trim::simulate, the production deck at 27 C, 1.8 V and 1 mA, but
without the 0.5% limit, so that a part beyond the trim range still gives figures. VOUT is then
simulated at that code over -40 to 125 C (13 temperatures) at the corner's supply and 1 mA.
The model runs the same temperatures at the same code, supply and load. dvout_mv is the
largest difference. The model's own code comes from the same search on a table of the model.

.. list-table:: Model bench, CI sample count (200), extracted core, chopped mode, CI run of the README's results
   :header-rows: 1

   * - Corner
     - Code, transistors and model
     - dvout_mv
     - Nominal box-method TC, model
     - tc_mean_ppm, 200 samples
   * - tt
     - 16
     - 0.60
     - 16.8 ppm/C
     - 20.7 ppm/C
   * - ss_hot
     - 16
     - 0.72
     - 16.2 ppm/C
     - 20.0 ppm/C
   * - ss_cold
     - 16
     - 0.72
     - 16.2 ppm/C
     - 20.0 ppm/C
   * - ff_cold
     - 16
     - 0.31
     - 20.7 ppm/C
     - 23.1 ppm/C
   * - sf_cold
     - 17
     - 0.70
     - 21.6 ppm/C
     - 21.6 ppm/C

The row model_agreement (at most 3 mV at tt) is met with 0.60 mV. In continuous mode, on the
previous release, tc_mean_ppm was 25.8 to 30.3 ppm/C, because the OTA offset itself was left
for the trim to turn into slope. One run of the bench takes about 1.4 minutes on one thread
in chopped mode (CI run), since its samples are searched in step. The model's
own trim picks the transistors' code at every corner.

In chopped mode each transistor operating point is two, one a chopper phase. The production search
measures five codes where a table of all 32 was simulated before, so the bench nearly keeps
its time: 142 s at tt against 134 s before the change, run one after the other with signoff
sim while other simulations shared the machine, with the same figures (dvout_mv 0.6043,
tc_mean_ppm 27.349, code 16).

.. list-table:: VOUT over temperature at tt, code 16 (model bench, tt, CI run)
   :header-rows: 1

   * - Temperature
     - Model
     - Transistors
   * - -40 C
     - 1.196610 V
     - 1.196435 V
   * - -25 C
     - 1.197855 V
     - 1.197719 V
   * - -10 C
     - 1.198765 V
     - 1.198679 V
   * - 5 C
     - 1.199369 V
     - 1.199328 V
   * - 20 C
     - 1.199691 V
     - 1.199678 V
   * - 27 C
     - 1.199752 V
     - 1.199743 V
   * - 35 C
     - 1.199756 V
     - 1.199741 V
   * - 50 C
     - 1.199585 V
     - 1.199527 V
   * - 65 C
     - 1.199201 V
     - 1.199046 V
   * - 80 C
     - 1.198622 V
     - 1.198324 V
   * - 95 C
     - 1.197869 V
     - 1.197436 V
   * - 110 C
     - 1.196960 V
     - 1.196616 V
   * - 125 C
     - 1.195913 V
     - 1.196517 V

Trim yield and spread
---------------------

Each mismatch sample draws the model's mismatch parameters with a fixed seed (SIGNOFF_SEED, or
1 when a run has none) and these sigmas, about a mean of zero except where one is given:

.. list-table:: Sigmas of the draws
   :header-rows: 1

   * - Parameter
     - Sigma
     - Source
   * - is_q1_error, is_q2_error
     - 0.216%, 0.076%
     - the kit's pnp_05v5 IS mismatch (1.66% for the small device, 0.13 of that for
       W3p40L3p40), over the square root of the units (one and eight)
   * - r1a_error, r1b_error, r2_top_error, r2_bottom_error
     - 0.075%, 0.115%, 0.075%, 0.100%
     - the kit's res_high_po mismatch, 2.06%/sqrt(w l) for a 1.41 by 76 um unit, over the
       square root of the units in each part (7, 3, 7, 4)
   * - divider_error
     - 0.013%
     - the same for the divider's top and bottom, times 1 - VDIV/VBG
   * - ota_mismatch
     - 19.1 uV, mean -11.4 uV
     - ota_residual_sigma and ota_residual_mean in model/samples.tcl: in chopped mode, the
       production mode, the chopped residual of make chop_residual (30 samples at tt, seed 1);
       in continuous mode, the test mode, the sigma of the offset bench (0.456 mV, tt, 100
       samples, doc/offset_budget.rst) and no mean
   * - ea_mismatch
     - 2.86 mV
     - ea_offset bench, tt, 30 samples, sigma in the first release's CI run (2.65 mV in the
       previous release's CI run, 3.15 mV in the CI run of the README's results)

Each sample is trimmed at 27 C, 1.8 V and 1 mA by ::trim::search on a table of all 32 codes,
which one ngspice run makes for 250 samples at a time (8000 model instances). The samples are
then simulated at their codes at 0.1 and 2 mA over -40 to 125 C at the corner's supply.
yield_27c_pct is the share within 0.5% at 27 C and yield_pvt_pct the share within 2.5% over
temperature and load. tc_mean_ppm is the mean box-method TC at 0.1 mA, as benches/pvt.sp
defines it.

.. list-table:: Trim yield and spread at tt
   :header-rows: 1

   * - Figure
     - Model, 200 samples (CI)
     - Model, 3000 samples (make trim_yield)
     - Transistors
   * - Within 0.5% at 27 C
     - 100.0%
     - 100.0%
     - every one of 30 samples (trim27, tt)
   * - Within 2.5% over -40 to 125 C, 0.1 and 2 mA
     - 100.0%
     - 100.0%
     - every one of 30 samples (make pvt_mismatch)
   * - Untrimmed VOUT at code 16, sigma
     - 8.64 mV
     - 8.55 mV
     - 7.5 mV (trim27), 8.0 mV (schematic core)
   * - Codes chosen
     - 8 to 23
     - 6 to 26
     - 10 to 24
   * - Trimmed slope at 0.1 mA, sigma
     - 24.8 uV/K
     - 25.8 uV/K
     - 28.1 uV/K
   * - Trimmed slope at 0.1 mA, mean
     - -3.6 uV/K
     - -2.9 uV/K
     - +3.8 uV/K
   * - Box-method TC, mean (tc_mean_ppm)
     - 27.3 ppm/C
     - 27.9 ppm/C
     - 26.7 ppm/C

All columns are on the centred divider (doc/mismatch_temperature.rst), in continuous mode on
the first release. The model's 200 samples are those of that release's CI run. The transistor column is from make
pvt_mismatch (30 samples at 1.8 V, extracted core) for the slopes and TC, and from trim27 in
the same CI run (30 samples) and its schematic-core run for the untrimmed spread and the codes.
The model's trimmed slope spread is within 12% of the transistors', and its mean slope
differs by 7 uV/K (6.7 over 3000 samples), which 30 transistor samples (a mean known to about 5 uV/K) cannot tell
apart. Its untrimmed spread is 8 to 15% wider than the transistors'. The trimmed slope of the
model is mostly the OTA offset times 16 and the error amplifier offset, each left as
offset x (T/300 K - 1) by the trim, which is the same reading as the offset budget's.

`make trim_yield` took 26 minutes on an idle machine. Its first run stopped in its last batch,
because the compiled model was taken out of build/model while it ran, and the bench has since
compiled its own copy into the run folder. After the divider was centred, a run beside a CI
run was stopped by signoff's 30-minute time-out of a command, so the model bench now has an
hour. The 3000-sample figures above are from the run after that (34 minutes beside the CI run; 100% within 0.5% at 27 C and 100% within 2.5% over temperature).

The stretch row tc_box_mean (at most 30 ppm/C) is met at four corners and misses at ff_cold
with 31.0 ppm/C, where the nominal part's own bow is largest (24.8 ppm/C). Before the divider
was centred it missed at every corner (33.2 ppm/C at tt, 39.7 at sf_cold). It stays on
signoff/pending, with its three attempts in doc/mismatch_temperature.rst.

Duty-cycled records
-------------------

`make records` runs the model bench at tt with two samples for its parameters and the model's
own code, compiles rtl/ldo_seq.sv with the kit's cell models and model/ldo_seq_cosim.sv for
Icarus, and runs model/records.tcl. That deck puts the sequencer in d_cosim
(simulation="ivlng", one input vector EN CLK and one output vector), the model with 500 pF and
a behavioural load that follows a PWL control and collapses below about 50 mV, CLK at 4 MHz with 2 ns edges through 1 kOhm, and EN from a
seeded PWL with 10 ns edges through 1 kOhm. Each of the 30 bursts wakes at 0.1 or 2 mA, holds
that load for 20 us, then steps two to four times between 0.1 and 2 mA with 1 us edges,
10 to 30 us apart, before EN falls. The off time is 200 us to 1 ms (seed 7, 20.0 ms of
record, about 2 minutes).

.. list-table:: Records, model with the sequencer in Icarus, tt, code 16 (make records, centred divider)
   :header-rows: 1

   * - Figure
     - Min
     - Typical (median)
     - Max
   * - Wake time, EN to within 1%, all bursts
     - 8.713 us
     - 8.883 us
     - 9.015 us
   * - Wake time at 0.1 mA
     - 8.713 us
     - 8.832 us
     - 8.949 us
   * - Wake time at 2 mA
     - 8.779 us
     - 8.923 us
     - 9.015 us
   * - READY after VOUT within 1%
     - 3.720 us
     - 3.790 us
     - 3.798 us
   * - Settled VOUT error while regulating
     - 0.018 %
     - 0.020 %
     - 0.025 %
   * - Largest VOUT deviation while regulating
     - 59.727 mV
     - 59.837 mV
     - 59.880 mV

The wake time is EN to the first time VOUT reaches 1.188 V. VOUT never exceeded 1.212 V after
EN in any burst (the script fails otherwise), so that is also the time to within 1%. The
settled error is the mean VOUT over the last 2 us of each load level after READY. The largest
deviation is the largest distance of VOUT from 1.200 V between READY and EN falling, steps
included.

The enable bench on the transistors at tt gives 9.64 us at 3.6 MHz and 8.77 us at 4.4 MHz
(previous release's CI run, continuous mode), against 8.7 to 9.0 us from the model at
4 MHz in the records, which were made on the first release. Its READY margin is 4.36 and
2.73 us, against 3.7 to 3.8 us here. The ldstep bench on the transistors at tt gives 70.8 mV
of undershoot and 104.7 mV of overshoot on the release, against the model's largest deviation
of 60 mV (enable and ldstep, tt, extracted core). The model's load steps are therefore milder than the
transistors', and of the records only the wake time and the settled error stand for the
macro.

Planted fault
-------------

tests/faults/fault_circuit_model.patch types the output-side folding source XMp2 of the error
amplifier W = 36 um instead of the 56 um of its twin. The folded currents then differ by about
4 uA, which the degenerated input pair must steer, a systematic offset near 0.1 V between VREF
and VOUT that no chopper removes. The model takes it through the regulator's block run, its
untrimmed VOUT leaves the trim range, and the row model_trim_yield_27c (every one of the 200
model samples within 0.5% at 27 C) fails. The first form of this fault, a load of bg_ota drawn
18 um long instead of 20 um, was no longer caught once the chopped mode became the production
mode, because the output chopper removes the loads' mismatch.

.. list-table:: Fault, model bench at tt, 200 samples, chopped mode (clean: CI run of the README's results; patched: signoff sim on a patched copy of the same revision)
   :header-rows: 1

   * - Figure
     - Clean
     - Patched copy
   * - yield_27c_pct (row model_trim_yield_27c, at least 100%)
     - 100.0%
     - 0.0%
   * - yield_pvt_pct
     - 100.0%
     - 6.5%
   * - Code, transistors and model
     - 16
     - 0
   * - dvout_mv
     - 0.60
     - 40.4
   * - tc_mean_ppm
     - 20.7
     - 52.4

Limits of the model
-------------------

- The bandgap and the error amplifier have no supply dependence of their own. Their
  parameters come from block runs at the corner's supply, and the trim search of the model
  runs at 1.8 V with those parameters.
- The bandgap settles through two equal poles fitted to its first 99% time, which is well
  inside the 4 us of BG. The start-up branch and the zero-current state are not modelled.
- The mismatch sigmas are typical-process figures, applied at every corner.
- The chopper is not modelled in time. In chopped mode, the production mode, the bandgap
  block run gives the mean of the two static phases, and what the chopper leaves beyond it
  enters only as the drawn residual offset.
- The pull-down (100 Ohm), the PG hold (1 mS) and the VREF hold (10 ns) are set values, not
  fitted. They only decide how fast VOUT, PG and VREF reach their off levels, which happens
  well inside the 200 us between bursts.
