Crossings of the ranges
=======================

The locked corners pair slow transistors with high passives and fast transistors with low
passives, at the supply that is worst for each. The ranges allow other combinations, and the
shortest testbench of each block was run once at each of them, outside CI, with
`make crossings`, which keeps what each testbench printed in build/crossings/BENCH.log. The
figures below are from one such run. The corners are in crossings/livewake_ldo_crossings.toml, which includes
signoff/livewake_ldo.toml, so every figure is held to the same limit as in CI. All runs are
on the schematic.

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
     - 3.37, 3.62
     - 54.7
     - 0.47
   * - x_ff_hot
     - 2.44, 2.83
     - 61.6
     - 0.55
   * - x_ss_rlow_cold
     - 2.96, 3.17
     - 49.1
     - 0.49
   * - x_ss_rlow_hot
     - 2.93, 3.29
     - 54.1
     - 0.49
   * - x_ff_rhigh_cold
     - 2.73, 3.16
     - 62.7
     - 0.51
   * - x_ff_rhigh_hot
     - 2.86, 3.26
     - 65.5
     - 0.51
   * - x_sf_cold
     - 3.39, 3.71
     - no value
     - 11.11
   * - x_sf_hot
     - 2.52, 2.84
     - 60.8
     - 11.11
   * - x_fs_cold
     - 3.10, 3.36
     - 57.0
     - 0.41
   * - x_fs_hot
     - 2.39, 3.43
     - 59.5
     - 0.41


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
     - 69.4, 87.8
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
     - 73.2, 88.0
     - 84.1, 83.4
     - 72.6
     - 91
   * - x_ff_rhigh_hot
     - 71.5, 88.2
     - 45.5, 46.1
     - 85.8
     - 128
   * - x_sf_cold
     - no value, no value
     - -14.0, -15.6
     - 51.5
     - 44
   * - x_sf_hot
     - 69.3, 87.9
     - 42.2, 43.9
     - 89.7
     - 75
   * - x_fs_cold
     - 71.3, 87.7
     - 86.5, 85.8
     - 63.8
     - 91
   * - x_fs_hot
     - 69.2, 87.8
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
     - 10.22
     - 0.000
     - 3.78, 2.15
     - not run
   * - x_ff_hot
     - 10.96
     - 0.000
     - 3.04, 1.43
     - 0.27
   * - x_ss_rlow_cold
     - 9.05
     - 0.000
     - 4.95, 3.36
     - not run
   * - x_ss_rlow_hot
     - 9.21
     - 0.000
     - 4.79, 3.17
     - 0.06
   * - x_ff_rhigh_cold
     - 11.88
     - 0.002
     - 2.13, 0.51
     - not run
   * - x_ff_rhigh_hot
     - 12.52
     - 0.004
     - 1.49, -0.14
     - 0.27
   * - x_sf_cold
     - 10.54
     - 0.000
     - 3.46, 1.86
     - not run
   * - x_sf_hot
     - 10.76
     - 0.000
     - 3.24, 1.62
     - 0.10
   * - x_fs_cold
     - 10.22
     - 0.000
     - 3.79, 2.16
     - not run
   * - x_fs_hot
     - 10.69
     - 0.000
     - 3.31, 1.69
     - 0.19

Findings
--------

- x_ff_rhigh_hot, READY margin at 4.4 MHz: -0.14 us (enable), so READY rose before VOUT had
  settled within 1%. The 160 kOhm reference filter, 45% high with res_high_po, took most of
  RAMP. Rf is now 130 kOhm. Rerun at that crossing, the margin is +0.84 us and the enable time
  10.66 us. At the locked corners the smallest margin at 4.4 MHz rose from 0.42 to 1.16 us
  (sf_cold), and the enable overshoot stays under 0.001% (enable, every corner).
  No locked corner pairs fast transistors with high passives, and `at` moves only temperature
  and supply, so the case stays in this target rather than in a row. The other columns of the
  wake table are from the run with 160 kOhm.
- x_sf_cold and x_sf_hot, bandgap: at sf with typical passives the bandgap's DC operating
  point is its second state, as at the locked corner sf_cold. bgloop and loop find no unity-gain
  crossing (loop gain -39.6 dB and -15.6 dB), pvt gives 11.1% at 1.62 V (it sweeps from
  -40 C, so the hot crossing repeats it), and ldstep starts from a VOUT of 1.333 V. The
  transient benches start correctly (startup 3.39 and 3.71 us with VBG 1.231 V, enable
  10.54 us). The case is listed in signoff/pending for the bandgap's repair.
- Fast and hot at the low supply: the loop gain at 125 C is 42 to 49 dB at every process and
  passive corner, the case of C2 in the design review. The row loop_gain_fast_hot holds it at
  ff_cold moved to 125 C and 1.62 V.
- The release overshoot reaches 128 mV at x_fs_hot and x_ff_rhigh_hot. It is no row and is
  accepted with the other shapes in the design review (C5).
- Every other case meets its limit. The lowest bandgap margin is 49.1 deg (x_ss_rlow_cold), the
  largest undershoot 89.7 mV (x_sf_hot), the longest start-up 3.71 us (x_sf_cold, 100 us off).

The target took 62 minutes on two simulations at a time in that run, which also ran the
mismatch rows of startup and pvt at every crossing (200 runs). The target now leaves the
mismatch rows out with `--samples 0`.
