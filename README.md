livewake_ldo
============

livewake_ldo is a capacitor-less 1.2 V linear regulator hard macro in SKY130 for an always-on
domain that is powered in bursts. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C,
uses only 1.8 V devices, and relies on the domain's own 500 pF of decoupling. It regulates within
15 us of EN and holds 1.200 V within 2.5% after one production trim at 27 C.

The reference is a pnp_05v5 bandgap whose errors are trimmed at one temperature. In a ratioed pnp
pair, both Delta-VBE and the offset left by saturation-current mismatch are proportional to
absolute temperature, so a PTAT error trimmed to zero at 27 C stays near zero at every
temperature. The 5-bit trim therefore acts only on the PTAT resistor. What the trim cannot
remove is the amplifier offsets, resistor tracking and any gradient from the pass device across
the pair.

Block diagram
-------------

```
          EN  CLK  CHOP                                               VDD
           |   |    |                                                  |
          +v---v----v+  EN_BIAS  +------+ IB_OTA, IB_EA, IB_FAST, IB_BLEED
          |  ldo_seq |---------->| bias |---------------------------------+
          | (kit     |           +------+                                 |
          |  cells)  |  EN_BG   +--------+  VBG  +---------+  VDIV  +------v-----+  VREF
          |          |--------->| bg_ota |------>| bg_core |------->| ref_filter |-------+
          |          |          +--------+<------+---------+        +------------+       |
          |          |                     TA,TB      ^ TRIM4..0          ^ SS_N         |
          |          |  SS_N, EN_EA, PD               |                   |              |
          |          |----------------------------------------------------+              |
          |          |                                              +----v----+  PG  +----v-------+
          |          |--------------------------------------------->|   ea    |----->| pass_stage |--+--> VOUT
          +----------+                                              +---------+      +------------+  |
               |                                                         ^ FB                        |
             READY                                                       +---------------------------+
```

| Block | File | Function |
|---|---|---|
| bias | cells/bias.spice | beta-multiplier reference with its own start-up, mirrors for the other blocks |
| bg_core | cells/bg_core.spice | 5x5 common-centroid pnp_05v5 array, res_high_po strings, 32-tap interpolating trim, divider to 1.200 V |
| bg_ota | cells/bg_ota.spice | chopped bandgap OTA: nfet_01v8_lvt pair of 300 um2 a device with its self-cascode, lvt cascodes on both branches, input chopper of lvt transmission gates, output choppers at the cascodes' sources, non-overlapping phases, core driver, start-up released on the core current |
| ref_filter | cells/ref_filter.spice | 26 kOhm soft start into 5 pF with C2 beside it, then a 4 MOhm and 10 pF section whose two 5 pF halves leave the soft start on the chopper edges of READY and ON_LATE, with 29 kOhm added to the first section from READY, switched off from VDIV while SS_N is low |
| ea | cells/ea.spice | degenerated folded-cascode error amplifier at a 1.2 V common mode |
| pass_stage | cells/pass_stage.spice | 2 mm pfet_01v8 pass device, 20 pF Miller capacitor, non-linear fast path with a high-Vt rise source, bleeder, pull-down |
| ldo_seq | rtl/ldo_seq.sv | wake sequencer, synthesised to sky130_fd_sc_hd cells and simulated as their transistors |

cells/ldo_analog.spice joins the analog blocks, and cells/livewake_ldo.spice adds the sequencer.
cells/bg_core.spice is typed out by cells/bg_core.tcl, and `make cells` checks that they agree.

Pins
----

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for every block |
| VOUT | output | 1.200 V | 0.1 to 2 mA into the domain's 500 pF |
| EN | input | VDD logic | high wakes the macro, low turns every branch off at once and pulls VOUT down; must stay low until VDD is valid |
| CLK | input | VDD logic | sequencer clock, 4 MHz +-10%; must run while EN is high in chopped mode |
| CHOP | input | VDD logic | high selects the chopped mode, low the continuous one; read while EN is low |
| TRIM4..TRIM0 | input | VDD logic | static trim code, higher code for higher VOUT |
| READY | output | VDD logic | the wake sequence has ended (a timer, not a voltage monitor) |

The wake sequence is OFF, then BG for 16 CLK (bias and bandgap on), then RAMP for 32 CLK (error
amplifier on, VREF released), then ON with READY high. In chopped mode the bandgap OTA is
chopped at CLK/8 from the start of RAMP until EN falls, and at READY the reference filter's
slower section, precharged through RAMP, is switched in. Its capacitor is in two halves, and the
second half follows one chopper half period later on the sequencer's internal ON_LATE (one CLK
after READY in continuous mode), so the two keep values of the ripple whose average is its mean.

Modes
-----

| Mode | CHOP | Bandgap OTA | Status |
|---|---|---|---|
| chopped | high | chopped at CLK/8 (0.45 to 0.55 MHz) from RAMP until EN falls | production mode; every binding row is held in it |
| continuous | low | held in chopper phase 1 | test mode, characterised at tt with its own trim code |

CHOP passes a kit latch while EN is low and is held from EN rising, so the mode never changes
within a burst. Each mode needs its own trim code, because the chopper removes the OTA offset
(about 7.4 mV sigma at VOUT) that the continuous trim absorbs. In chopped mode CLK must run while
EN is high: a clock stopped after READY freezes the chopper in one phase, and VOUT then moves
by that phase's share of the OTA offset.

The bandgap OTA carries a cascode on each branch, and its output choppers swap the pair's and
the loads' drain currents at the cascodes' sources, so OUT and the mirror node DMX never swap.
The DC rows (trim27, pvt, the production trim and the model's transistor runs) judge the
chopped part as the mean of its two static phases, and chopmean compares that mean with the
chopped part in steady state. Over 30 samples at tt the residual at the OTA input has a mean
of -11.4 uV and a sigma of 19.1 uV (make chop_residual, seed 1), within its 30 uV budget, and in
continuous mode the OTA offset has a sigma of 0.46 mV at its input in the same run. At CLK/4
(0.9 MHz) the nominal chopped mean reached 0.39 mV at VOUT at ss_hot, so the divider makes
CLK/8. Two chopped rows of our own still miss: a part with a 3-sigma OTA offset sits up to
0.29 mV from its static mean, and single samples up to 0.64 mV, against 0.2 mV
(signoff/pending). Both are inside the residual budget, which at VOUT is 0.5 mV.

chopmean runs one chopped transient a corner. It takes both static phases of the nominal part
(the phase split) and of the part with a 3-sigma offset at the OTA input (1.32 mV, a threshold
shift on pair side A). It then runs the chopped part from static phase 1, raises ON where
READY would rise and ON_LATE half a chopper period later. The chopped mean is taken at VDIV over
one whole period 25 periods after READY, and a window 4 periods after READY must agree with it.
The same run gives the ripple of VOUT, the step that the two C2 halves leave on VREF against the
chopped mean of VDIV, and the residual at the OTA input. Mismatch samples run with no added
offset and a second window right after the first.

Layout
------

The bandgap core is drawn by layout/bg_core.tcl, a Magic script that places the kit's generated
devices and wires them with painted metal and vias. The pnp array is the schematic's 5x5 common
centroid, with Q1 at the centre, the eight Q2 units around it and a ring of sixteen dummies. The
R1 and R2 units alternate in one row with a dummy at each end, the 32 trim segments lie in one
row under the selector tree, and the divider is its own row with end dummies. Every port is
labelled on metal in the top cell. signoff/bg_core.toml checks the core alone (DRC in KLayout and
Magic, LVS in netgen, a capacitance extraction and a row of its own on VDIV and the trim step),
and signoff/livewake_ldo.toml simulates that extracted core in every bench. The other blocks are
still schematics.

![Drawn bandgap core](doc/bg_core.png)

Sequencer flow
--------------

The sequencer is placed and routed by the stock OpenROAD-flow-scripts flow for sky130hd. `make
flow` runs it in build/flow from the gate netlist of flow/synth_seq.tcl (build/ldo_seq.v), so the
routed block holds the cells that the transistor benches simulate, plus the flow's port buffers,
clock tree and repairs. The flow's own synthesis is not used because it merges the output flops.
flow/config.mk sets a 60 by 60 um die, two threads and a fixed seed, and flow/ldo_seq.sdc holds
the constraints:

- CLK at 4.4 MHz (227.3 ns), the fast end of its range.
- Outputs settled within a fifth of the period into 50 fF, and CH1 and CH2 into 0.1 pF (30 fF
  of route and about 16 switch gates).
- EN asynchronous, with a bound of one period to the clock gate and to every clear, and no hold
  check.
- CHOP not timed, because it only reaches the mode latch, which is closed for the whole burst.
- A 5% derate on cells and nets (early 0.95, late 1.05).

The flow repairs and times two Liberty corners of sky130_fd_sc_hd. The kit has no view at 1.62
or 1.98 V, and the nearest are ss at 1.60 V and ff at 1.95 V. The fast corner is ff_n40C_1v95.
For the slow corner we use ss_n40C_1v60, because at 1.60 V the cells are slower cold than hot.
On the first release's routed block ss_100C_1v60 gave 0.43 ns more setup slack (178.994 ns, the
report step rerun with that view as SLOW_LIB_FILES).

The two phase drivers (sky130_fd_sc_hd__buf_2, instantiated in rtl/ldo_seq.sv) are marked
dont_touch before the floorplan by flow/keep_drivers.tcl. Global placement otherwise removes them
as synthesis buffers, and CH1 and CH2 then leave through the flow's port buffers, which the
transistor benches do not simulate. The flow buffers every other port as before.

flow/flow_report.tcl reads 6_final.odb with the flow's RC extraction (6_final.spef, one nominal
rule set for both corners) and times each corner in an OpenROAD session of its own, with only
that Liberty loaded. It counts the DRC markers of the router's report and of a check of the
final layout with its fill, and the antenna nets that check_antennas finds. A failed flow step
or a missing report stops it without figures. Its procedures are tested by
tests/flow_figures.test, which `make flow` runs first.

The last run was `make flow` on the routed and extracted block with the CLK/8 chopper divider,
its phase drivers and the ON_LATE flop (49 cells from synthesis, 63 after the flow's port
buffers, clock tree and repairs), 71 s on two cores:

| Figure | Slow corner | Fast corner | Limit |
|---|---|---|---|
| Worst setup slack | 178.519 ns | 180.786 ns | at least 0 ns |
| Worst hold slack | 0.701 ns | 0.210 ns | at least 0 ns |
| DRC markers and antenna nets | 0 | 0 | 0 |

The setup figure is set by the output budget. The worst hold path runs from enable_meta to
enable_sync, the two flops of the synchroniser, which share their last clock buffer. The flow
repairs hold with 0.1 ns of margin (HOLD_SLACK_MARGIN).

![Routed sequencer](doc/ldo_seq_layout.png)

Trim in the benches
-------------------

trim27, pvt and burst search the code at 27 C, 1.8 V and 1 mA and keep it for every other
supply, load and temperature. burst searches it on ldo_analog alone, in a deck of its own that
benches/burst.tcl runs before the burst deck, because an operating point of the whole macro
leaves the sequencer's flops undefined. With nominal devices that circuit is the same part, so
burst is never given mismatch samples. Trimmed mismatch samples over temperature come from pvt,
which trims each sample itself. trim27 sweeps every code and measures both ends of the range
only with sweep=1 (`make trim_sweep`), because no row reads those figures.

The DC benches (trim27, pvt, the trim of burst, the production trim of tcl/trim.tcl and the
model's transistor runs) share one circuit, benches/ldo_dc.inc. Its parameter chop selects the
mode. In continuous mode they take one operating point in phase 1. In chopped mode they take
one in each static phase and judge the mean, and the transient bench chopmean then compares
that mean with the chopped part in steady state.

Results
-------

All figures below come from one clean-clone run of `.ci/run` on 8 cores, with a read-only copy
of shared/ beside the clone and an empty HOME: `make sim` on ioff from a clean tree, then `make
check` (`make test`, then signoff run on both configurations), 48.6 minutes and 19,561
core-seconds in all (make check alone 47.0 minutes and 19,466 core-seconds, as
/usr/bin/time printed them). Its values.csv is identical line for line to that of a make check
of the same circuit in a work tree. That is far above the 6,000 core-seconds that CI must stay
within (doc/design_review.rst, case C14). In that run burst took 1,320 to 1,560 s a corner,
enable 650 to 770 s and iq 830 s; the circuit does not explain the rise from the previous
release's 10,896 core-seconds, since iq, whose deck did not change, took 420 s there, and the
enable deck took the same time on the old and the new OTA pair run side by side (724 and 735
user-seconds). Every bench simulates the bandgap core extracted from its layout (capacitance
only) and the other blocks as schematics with estimated wire loads. signoff prints such a row
as met "on the schematic", because not every block is drawn. Corners are tt (1.8 V, 27 C),
ss_hot (ss, 1.62 V, 125 C, res and cap high), ss_cold (the same at -40 C), ff_cold (ff, 1.98 V,
-40 C, res and cap low) and sf_cold (sf, 1.62 V, -40 C, res and cap high). Benches are in
benches/. Every binding row is held in chopped mode, the production mode. The datasheet
(doc/datasheet.md) gives the same run's figures as minimum, typical and maximum.

| Row | Limit | Worst | Where (bench, corner) | Status |
|---|---|---|---|---|
| VOUT at 27 C after trim, 30 mismatch samples, 0.1 and 2 mA | at most 0.5% | 0.120% | trim27, tt, sample 2 | met |
| VOUT over supply, load and -40 to 125 C with the 27 C code | at most 2.5% | 0.41% | pvt, ff_cold, 1.62 V | met |
| EN to VOUT within 1% of its settled level, 2 mA, CLK 3.6 MHz | at most 15 us | 10.57 us | enable, sf_cold | met |
| Overshoot after EN | at most 5% | 0.43% | enable, ss_hot | met |
| Regulator phase margin, 0.1 and 2 mA | at least 45 deg | 68.8 deg | loop, ff_cold, 0.1 mA | met |
| Undershoot, 0.1 to 2 mA in 1 us | at most 100 mV | 77.7 mV | ldstep, sf_cold | met |
| Quiescent current, no load | at most 80 uA | 73.0 uA | iq, tt | met |
| Off-state supply current at 125 C, CLK at 4.4 MHz | at most 2 uA | 1.28 uA | ioff, ff_cold | met |
| One burst at typical, worst settled VOUT error | at most 2.5% | 0.043% | burst, tt | met |
| One burst at every corner | at most 2.5% | 0.34% | burst, ff_cold | met |
| Bandgap loop phase margin, worse of the two chopper phases | at least 45 deg | 65.3 deg | bgloop, ff_cold | met |
| EN to VBG within 1%, after 1 and 100 us off, code 16 | at most 4 us | 3.46 us | startup, ss_hot, 1 us off | met |
| Model against extracted transistors, VOUT over -40 to 125 C | at most 3 mV | 0.60 mV | model, tt | met |
| Sequencer testbench failures, reset test unknown outputs | 0 | 0, 0 | logic (Icarus, RTL) | met |
| Routed sequencer: DRC and antenna violations | 0 | 0 | flow | met |
| Routed sequencer: worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 178.5 ns, 0.210 ns | flow | met |
| READY after VOUT is within 1% of its settled level, 2 mA, CLK at 4.4 MHz (our row) | at least 0 us | 2.14 us | burst, sf_cold | met |
| EN to VOUT within 1% of its settled level, 2 mA, CLK at 4.4 MHz (our row) | at most 15 us | 9.36 us | burst, sf_cold | met |
| Overshoot after EN, CLK at 4.4 MHz (our row) | at most 5% | 0.74% | burst, ss_cold | met |
| EN to VBG at -40 C, 10 mismatch samples (our row) | at most 4 us | 3.02 us | startup, tt at -40 C, sample 6 | met |
| VBG level after start-up, against 1.2296 V (our row) | at most 4% | 0.44% | startup, sf_cold, 1 us off | met |
| The same at -40 C, 10 mismatch samples (our row) | at most 4% | 1.38% | startup, tt at -40 C, sample 9 | met |
| EN to VBG within 1% at codes 0 and 31 (our row) | at most 4 us | 3.99 us | startup, ss_cold, code 31, 1 us off | met |
| VBG level after start-up at codes 0 and 31 (our row) | at most 4% | 1.30% | startup, ss_hot, code 0, 100 us off | met |
| VBG back after being lifted to VDD for 1 us (our row) | at most 2 mV | 0.011 mV | bgpush, ff_cold | met |
| Regulator DC loop gain at ff, 1.62 V, 125 C (our row) | at least 40 dB | 47.2 dB | loop, ff_cold at 125 C and 1.62 V, 0.1 mA | met |
| VOUT over temperature, 10 samples each trimmed at 27 C, 1.62 and 1.98 V (our row) | at most 2.5% | 0.44% | pvt, tt, 1.98 V, sample 4 | met |
| Error amplifier offset, sigma of 30 samples (our row) | at most 3 mV | 3.15 mV | ea_offset, tt | missed, pending |
| Model samples within 0.5% at 27 C after the production search, 200 samples (our row) | at least 100% | 100% | model, every corner | met |
| Release peak above the settled level, 2 to 0.1 mA in 1 us (our row) | at most 150 mV | 129.6 mV | ldstep, ss_hot | met |
| Release dip below the settled level (our row) | at most 20 mV | 13.7 mV | ldstep, ss_hot | met |
| VOUT at 27 C after its own trim in continuous mode, 10 samples (our row) | at most 0.5% | 0.091% | trim27, tt, sample 4 | met |
| Static chopper phases of the nominal part apart, half the difference (our row) | at most 0.5 mV | under 0.001 mV | chopmean, every corner | met |
| Chopped mean steady: two windows 20 periods apart (our row) | at most 0.02 mV | 0.0036 mV | chopmean, tt | met |
| Chopper ripple at VOUT, 3-sigma OTA offset, slower filter section in (our row) | at most 0.5 mV | 0.212 mV | chopmean, ff_cold | met |
| The same, 3 sigma over 10 samples with the sign of the phase split (our row) | at most 0.5 mV | 0.15 mV | chopmean, tt | met |
| Step of VREF once both filter halves are in, 3-sigma OTA offset (our row) | at most 1 mV | 0.176 mV | chopmean, ff_cold | met |
| Chopped VOUT against the mean of the static phases, 3-sigma OTA offset (our row) | at most 0.2 mV | 0.294 mV | chopmean, ff_cold (0.04 to 0.27 mV elsewhere) | missed, pending |
| The same, 10 mismatch samples (our row) | at most 0.2 mV | 0.63 mV | chopmean, tt, sample 1 | missed, pending |
| PSRR at 100 kHz, 0.1 and 2 mA (stretch) | at least 30 dB | 5.3 dB | psrr, ss_hot, 0.1 mA | missed |
| Mean box-method TC of trimmed samples (stretch, model) | at most 30 ppm/C | 23.1 ppm/C | model, ff_cold (20.0 to 21.6 elsewhere) | met |

The verdicts were SIGNOFF PASS for signoff/bg_core.toml and SIGNOFF OPEN for
signoff/livewake_ldo.toml, whose only failed rows are the three of signoff/pending (the two
chopped-mean rows and the error amplifier's offset sigma). The lock check passed in both. The
four planted faults of signoff/livewake_ldo.toml were each caught in the same run (fault_circuit
by startup_level, fault_logic by logic_bench, fault_chopper by chop_phase_split,
fault_circuit_model by model_trim_yield_27c), and the layout fault of signoff/bg_core.toml by
LVS.

The drawn core alone (signoff/bg_core.toml, SIGNOFF PASS in the same run, at tt, ss_hot and
ff_cold on its extracted netlist, with the OTA and bias as schematics):

| Row or check | Limit | Worst | Where |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors | 0 | drc |
| LVS | match | match, 258 devices | lvs |
| VDIV average step per code at 27 C, (code 31 - code 0)/31 | 2.1 to 3.0 mV | 2.69 to 2.71 mV | core, every corner |
| VDIV rises with every code | monotonic | monotonic | core, every corner |
| VDIV at code 16, error from 1.200 V | at most 14 mV | 0.74 mV | core, ss_hot |
| VDIV at the corner's temperature with the 27 C code | at most 7.5 mV | 4.12 mV | core, ff_cold |
| Area | | 63,524 um2 | pex |

Other figures of the same run:

| Figure | Value | Bench |
|---|---|---|
| Untrimmed VOUT error at code 16, 30 samples, chopped, static mean | -11.2 to +9.0 mV, sigma 4.8 mV | trim27, tt |
| The same in continuous mode, 10 samples | -16.4 to +13.5 mV, sigma 9.2 mV | trim27, tt |
| Codes chosen by the trim | 13 to 20 chopped, 11 to 22 continuous (nominal part: 16, 17 at sf_cold) | trim27, tt; pvt at every corner |
| Half the phase split at VOUT, 30 samples at tt | -17.1 to +15.0 mV, sigma 7.8 mV | trim27, tt, chopped |
| Average trim step per code, (code 31 - code 0)/31 of the code sweep | 2.61 to 2.78 mV, monotonic in every sample | trim27 with its sweep, previous release (now `make trim_sweep`) |
| Trim range about the target | -54.6 to -26.6 mV at code 0, +26.8 to +58.7 mV at code 31 | the same run |
| VOUT slope over -40 to 125 C at 0.1 mA, 1.62 V | +5.3 uV/K (tt), +7.3 uV/K (ss), +0.1 uV/K (ff), +20.2 uV/K (sf) | pvt |
| Slope of 10 trimmed samples | -9.6 to +29.8 uV/K over both supplies, mean box-method TC 20.7 ppm/C | pvt, tt, 1.62 and 1.98 V |
| Mean box-method TC of 30 trimmed transistor samples, 1.8 V | 22.9 ppm/C (slopes -31.6 to +45.5 uV/K), against 26.7 ppm/C in continuous mode on the first release | make pvt_mismatch's signoff sim with seven jobs, tt, outside CI |
| PG at 2 mA and 1.62 V, lowest over temperature | 0.42 V (sf), 0.45 V (ss), 0.47 V (tt), 0.49 V (ff) | pvt |
| Regulator unity-gain frequency and gain margin | 159 to 294 kHz, 31.5 dB at least | loop |
| Bandgap loop unity-gain frequency and gain margin, both phases alike | 294 to 475 kHz, 11.2 dB at least | bgloop |
| Overshoot on the 2 to 0.1 mA release | 74.7 to 129.7 mV | ldstep |
| Wake to READY at 4.4 MHz | 11.5 us after EN | burst |
| Model against transistors, VOUT over temperature | 0.31 mV (ff_cold) to 0.72 mV (ss) | model |
| Model's mean box-method TC, nominal part | 16.2 to 21.6 ppm/C | model |
| Model's trim yield over -40 to 125 C, 200 samples | 100% at every corner | model |
| Chopped mean against the static mean, 3-sigma OTA offset, per corner | 0.27 (tt), 0.20 (ss_hot), 0.04 (ss_cold), 0.29 (ff_cold), 0.10 mV (sf_cold) | chopmean |
| Chopped residual at the OTA input, the same part | -16.5 (tt), -12.0 (ss_hot), +2.7 (ss_cold), -18.3 (ff_cold), -6.1 uV (sf_cold) | chopmean |
| Chopper ripple at VOUT, the same part | 0.035 to 0.212 mV (ff_cold) | chopmean |
| VOUT's largest error over whole periods after READY, the same part | 0.84 to 1.26 mV (ff_cold) | chopmean |

Quiescent current at tt by block, from `make iq_blocks` on the previous release's circuit
(chopped, CLK at 4.4 MHz, copies of the blocks on their own supply ammeters beside the macro,
averaged over 32 clocks from 20 us; the macro itself read 70.97 uA there). It was not rerun on
this circuit, where it ran past its 30 minutes; the cascoded OTA draws about 1.3 uA more (a
scratch operating point), and the iq row gives 73.0 uA for the macro:

| Block | Current |
|---|---|
| bias, with the reference currents it hands out | 7.68 uA |
| bandgap core and OTA | 12.13 uA |
| error amplifier | 28.66 uA |
| bleeder | 19.60 uA |
| fast path and gate hold | 1.48 uA |
| sequencer, with the chopper divider and phase drivers | 1.31 uA |
| reference filter | under 0.001 uA |

Commands
--------

| Command | What it does |
|---|---|
| `make layout` | draws the bandgap core with layout/bg_core.tcl in Magic and writes build/layout/bg_core.gds |
| `make layout_png` | redraws doc/bg_core.png from that GDS with KLayout |
| `make burst` | builds the drawn core, the sequencer netlist and the model, and simulates one burst at typical: 27 C trim, wake, 0.1 to 2 mA and back, shut-down |
| `make sim BENCH=name CORNER=corner` | the same for any bench of signoff/livewake_ldo.toml at one corner |
| `make iq_blocks` | the quiescent current at tt split by block, from copies of the blocks on their own ammeters beside the macro (outside CI) |
| `make trim_sweep` | trim27 over the mismatch samples of its two rows with its sweep of codes 0 to 31 and both ends of the range, for the trim step, order and range (outside CI) |
| `make chop_residual` | chopmean over 30 mismatch samples at tt, seed 1, with no added offset, and the mean and sigma of the chopped residual, the chopped mean against the static one, the ripples and the step at READY (outside CI) |
| `make chop_corners` | chopmean on the nominal part with a 3-sigma OTA offset at the five corners (outside CI) |
| `make check` | builds everything from source, prints signoff/pending and runs `signoff run` whole on signoff/bg_core.toml and signoff/livewake_ldo.toml; this is what CI runs |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst) |
| `make pvt_mismatch` | pvt over 30 mismatch samples at tt and 1.8 V, then scripts/pvt_spread.tcl prints the spread, the mean box-method TC and the slope against code (doc/mismatch_temperature.rst) |
| `make logic` | the self-checking sequencer testbench and its reset test in Icarus |
| `make flow` | places and routes the sequencer with the stock OpenROAD flow in build/flow and prints its DRC and antenna violations and its worst setup and hold slack over the slow and fast corners |
| `make flow_png` | runs the flow and redraws doc/ldo_seq_layout.png from its GDS with KLayout |
| `make model` | compiles model/livewake_ldo.va with OpenVAF into build/model/livewake_ldo.osdi (part of `make check`) |
| `make trim_yield` | the model bench at typical with 3000 mismatch samples, each trimmed at 27 C by the production search (doc/model.rst) |
| `make records` | 30 duty-cycled bursts of the model with rtl/ldo_seq.sv in Icarus through d_cosim: wake time, settled error and load-step excursions (doc/model.rst) |
| `make plots` | redraws the datasheet's curves (doc/*.png but the layouts) with scripts/datasheet_plots.py from the run folders of the last `make check` and a `signoff sim` of the noise bench; installs matplotlib from PyPI into build/plotenv |

The project needs the `signoff` command of this machine, with ngspice 45, Yosys, Icarus Verilog,
Magic, Netgen, KLayout, OpenVAF, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (by
default /opt/orfs/flow), tclsh with tcllib, and the sky130A PDK under `PDK_ROOT`. The last line that `signoff run` prints
is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which also lists every part of the macro that is not built yet.

Tcl procedures
--------------

The production trim (tcl/trim.tcl) simulates the macro at 27 C, 1.8 V and 1 mA for each code
that its search asks for, picks the code nearest 1.200 V and appends a line to its trim log. The
drift measurement (tcl/drift.tcl) fits an ngspice table of a value over temperature, reports the
slope in uV/K and ppm/K and tells a PTAT drift from a constant and a mixed one. Both are
described in doc/production_trim.rst, with the figures of their runs.

| Command | What it does |
|---|---|
| `make test` | runs every tcltest file in tests/ and stops on the first file with a failed or skipped case; `make check` runs it before signoff |
| `make trim_macro` | extracts the core, builds the deck pieces at tt and runs the production trim on the macro, outside CI |
| `make drift` | runs the production trim with its sweep of the chosen code from -40 to 125 C, then `tclsh tcl/drift.tcl` on the sweep's log, outside CI |

Documents
---------

- doc/datasheet.md: the macro's datasheet, with its curves.
- doc/model.rst: the Verilog-A model, the block runs that give its parameters, its agreement with the transistors, trim yield and duty-cycled records.
- doc/production_trim.rst: the production trim procedure and the drift measurement, with their runs.
- doc/design_review.rst: the findings of the two reviews of the plan, with the run that covers each.
- doc/design_failures.rst: each failure met while designing, with its cause and fix.
- doc/offset_budget.rst: the share of each block in the untrimmed VOUT error, and what the trim leaves.
- doc/mismatch_temperature.rst: trimmed mismatch samples over temperature, their slope against the code and the mean box-method TC.
- doc/crossings.rst: every block's shortest bench at the crossings of the ranges, failures too.
- doc/bg_core.png: the drawn bandgap core, made by `make layout_png`.
