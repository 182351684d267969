Crossings of the ranges
=======================

The locked corners pair slow transistors with high passives and fast transistors with low
passives, at the supply that is worst for each. The ranges allow other combinations, and the
shortest testbench of each block was run once at each of them, outside CI, with
`make crossings`, which keeps what each testbench printed in build/crossings/BENCH.log. The
figures below are from one such run, on the macro as it stands now (bandgap core extracted,
the other blocks schematic). The corners are in crossings/livewake_ldo_crossings.toml, which
includes signoff/livewake_ldo.toml, so every figure is held to the same limit as in CI.

Corners
-------

Every crossing runs at 1.62 V. Passives that are not named are typical.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Temperature
     - res and cap
   * - x_ss_cold
     - ss
     - -40 C
     - typical
   * - x_ff_hot
     - ff
     - 125 C
     - typical
   * - x_ss_rlow_cold, x_ss_rlow_hot
     - ss
     - -40 C, 125 C
     - low
   * - x_ff_rhigh_cold, x_ff_rhigh_hot
     - ff
     - -40 C, 125 C
     - high
   * - x_sf_cold, x_sf_hot
     - sf
     - -40 C, 125 C
     - typical
   * - x_fs_cold, x_fs_hot
     - fs
     - -40 C, 125 C
     - typical

Passives against transistors were run at both ends of temperature. pvt sweeps -40 to 125 C
itself, so its cold and hot crossings give the same figure. ioff is held at 125 C by its row,
so it was run at the hot crossings only.

Limits
------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench and figure
     - Limit (row)
   * - bias, bg_ota, bg_core
     - startup, t_vbg_us after 1 and 100 us off
     - at most 4 us (startup)
   * - bg_ota, bg_core
     - bgloop, pm_deg
     - at least 45 deg (bandgap_phase_margin)
   * - reference chain and regulation
     - pvt at 1.62 V, vout_err_pct
     - at most 2.5% (vout_pvt)
   * - ea, pass_stage
     - loop, pm_deg at 0.1 and 2 mA
     - at least 45 deg (phase_margin)
   * - ea, pass_stage
     - loop at 125 C, loop_dc_db
     - at least 40 dB (loop_gain_fast_hot, ours)
   * - fast path
     - ldstep, undershoot_mv
     - at most 100 mV (undershoot)
   * - sequencer, ref_filter
     - enable, t_settle_us and overshoot_pct at 3.6 MHz
     - at most 15 us and 5% (enable_time, enable_overshoot)
   * - sequencer, ref_filter
     - enable, ready_margin_us at 4.4 MHz
     - at least 0 us (ready_after_settle, ours)
   * - whole macro
     - ioff at 125 C, ioff_ua
     - at most 2 uA (ioff)

Reference chain
---------------

.. list-table::
   :header-rows: 1

   * - Corner
     - startup (us), 1 and 100 us off
     - bgloop margin (deg)
     - pvt error (%)
   * - x_ss_cold
     - 3.01, 2.98
     - 55.5
     - 0.47
   * - x_ff_hot
     - 2.09, 2.12
     - 60.5
     - 0.52
   * - x_ss_rlow_cold
     - 2.77, 2.76
     - 49.4
     - 0.49
   * - x_ss_rlow_hot
     - 2.31, 2.32
     - 52.3
     - 0.49
   * - x_ff_rhigh_cold
     - 2.79, 3.20
     - 63.0
     - 0.49
   * - x_ff_rhigh_hot
     - 2.05, 2.52
     - 65.8
     - 0.49
   * - x_sf_cold
     - 2.99, 2.70
     - 57.0
     - 0.56
   * - x_sf_hot
     - 2.08, 2.11
     - 60.1
     - 0.56
   * - x_fs_cold
     - 2.92, 2.97
     - 56.7
     - 0.38
   * - x_fs_hot
     - 2.26, 2.18
     - 58.8
     - 0.38


Regulator
---------

The loop gain column is the DC loop gain at the corner itself. The release overshoot is no
row and is given for the record.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop margin (deg), 0.1 and 2 mA
     - loop gain (dB), 0.1 and 2 mA
     - ldstep undershoot (mV)
     - release overshoot (mV)
   * - x_ss_cold
     - 71.0, 87.7
     - 86.6, 85.7
     - 64.9
     - 67
   * - x_ff_hot
     - 69.4, 87.9
     - 45.9, 46.6
     - 82.3
     - 118
   * - x_ss_rlow_cold
     - 68.5, 87.3
     - 88.7, 87.3
     - 61.3
     - 61
   * - x_ss_rlow_hot
     - 66.5, 87.3
     - 45.3, 46.9
     - 71.2
     - 95
   * - x_ff_rhigh_cold
     - 73.3, 88.0
     - 84.1, 83.4
     - 72.6
     - 91
   * - x_ff_rhigh_hot
     - 71.5, 88.2
     - 45.5, 46.1
     - 85.7
     - 128
   * - x_sf_cold
     - 71.0, 87.7
     - 85.9, 84.4
     - 74.1
     - 42
   * - x_sf_hot
     - 69.3, 87.9
     - 42.2, 43.9
     - 89.7
     - 75
   * - x_fs_cold
     - 71.3, 87.8
     - 86.5, 85.8
     - 63.8
     - 91
   * - x_fs_hot
     - 69.3, 87.8
     - 47.7, 48.5
     - 72.2
     - 128


Wake and off state
------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - enable time (us)
     - enable overshoot (%)
     - READY margin (us), 3.6 and 4.4 MHz
     - ioff at 125 C (uA)
   * - x_ss_cold
     - 9.68
     - 0.000
     - 4.32, 2.70
     - not run
   * - x_ff_hot
     - 10.28
     - 0.000
     - 3.72, 2.10
     - 0.27
   * - x_ss_rlow_cold
     - 8.57
     - 0.000
     - 5.44, 3.82
     - not run
   * - x_ss_rlow_hot
     - 8.76
     - 0.000
     - 5.24, 3.63
     - 0.06
   * - x_ff_rhigh_cold
     - 11.11
     - 0.000
     - 2.89, 1.27
     - not run
   * - x_ff_rhigh_hot
     - 11.67
     - 0.001
     - 2.33, 0.72
     - 0.27
   * - x_sf_cold
     - 10.01
     - 0.000
     - 3.99, 2.37
     - not run
   * - x_sf_hot
     - 10.13
     - 0.000
     - 3.87, 2.24
     - 0.10
   * - x_fs_cold
     - 9.57
     - 0.000
     - 4.44, 2.82
     - not run
   * - x_fs_hot
     - 10.00
     - 0.000
     - 4.00, 2.37
     - 0.19

Findings
--------

- x_ff_rhigh_hot, READY margin at 4.4 MHz: a first run of the target, with the 160 kOhm
  reference filter, gave -0.14 us (enable), so READY rose before VOUT had settled within 1%.
  Rf, 45% high with res_high_po there, took most of RAMP. Rf is now 130 kOhm, and the margin
  at that crossing is 0.72 us. At the locked corners the enable overshoot stays under 0.001%
  (enable, every corner). No locked corner pairs fast transistors with high passives, and `at`
  moves only temperature and supply, so the case stays in this target rather than in a row.
- x_sf_cold and x_sf_hot, bandgap: the same first run found the bandgap in its second
  operating state at sf with typical passives, as at the locked corner sf_cold (loop gain
  -15.6 dB, pvt 11.1% at 1.62 V, ldstep from a VOUT of 1.333 V). After the repair of the
  start-up comparator (design review, C1) pvt gives 0.56%, the bandgap loop 57 deg or more,
  and the regulator loop 69 deg or more there.
- Fast and hot at the low supply: the loop gain at 125 C is 42 to 49 dB at every process and
  passive corner, the case of C2 in the design review. The row loop_gain_fast_hot holds it at
  ff_cold moved to 125 C and 1.62 V.
- The release overshoot reaches 128 mV at x_fs_hot. It is no row and is accepted with the
  other shapes in the design review (C5).
- Every case meets its limit. The lowest bandgap margin is 49.4 deg (x_ss_rlow_cold), the
  largest undershoot 89.7 mV (x_sf_hot), the longest start-up 3.20 us (x_ff_rhigh_cold, 100 us
  off), the longest enable time 11.67 us and the smallest READY margin 0.72 us
  (x_ff_rhigh_hot).

The target took 21 minutes with six simulations at a time (`make crossings` with
CROSSINGS_SIM overridden to -j 6), without the mismatch rows (`--samples 0`).
