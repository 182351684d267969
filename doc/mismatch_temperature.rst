Mismatch over temperature
=========================

The production trim at 27 C moves only the PTAT resistor. An error that is proportional to
absolute temperature, such as the Delta-VBE error of the pnp pair, is cancelled at every
temperature. A constant error is cancelled only at 300 K and returns as
offset x (T/300 K - 1), which is -22% of it at -40 C and +33% at 125 C. Every such offset
therefore turns into slope after trim. We measured the error amplifier's share and the spread
of trimmed parts over temperature. All figures are from the schematic at tt.

Error amplifier offset
----------------------

The offset is VOUT - VREF, since FB is VOUT. The ea_offset testbench closes the regulator at
1 mA and prints it for each mismatch sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Offset over 30 samples
     - -4.45 to +3.98 mV, sigma 2.31 mV
     - ea_offset, tt, 30 samples (row ea_offset_sigma)
   * - Untrimmed VOUT error over 30 samples
     - sigma 10.1 mV
     - trim27, tt, 30 samples

To rank the devices, 1 mV was put in series with the gate of one device of each matched pair
and the shift of VOUT was read (an operating-point run outside signoff, tt). Multiplied by the
kit's threshold mismatch of the pair (3.356 mV um for nfet_01v8 and 5.856 mV um for
pfet_01v8 a device, times the square root of 2 for a pair), it gives each pair's share:

.. list-table::
   :header-rows: 1

   * - Pair
     - W/L (um)
     - VOUT per mV at the gate
     - Sigma at VOUT
   * - Folding sources XMp1, XMp2
     - 56/4
     - 4.42
     - 2.45 mV
   * - Mirror XMn1, XMn2
     - 12/4
     - 2.84
     - 1.95 mV
   * - Split tail XMtail1, XMtail2, through the 41 kOhm degeneration
     - 12/8
     - 1.61
     - 0.78 mV
   * - Input pair XM1, XM2
     - 20/2
     - 1.00
     - 0.75 mV
   * - Cascodes XMpc1/2, XMnc1/2
     - 40/1, 12/1
     - 0.03, 0.05
     - under 0.1 mV

The estimate sums to 3.3 mV, against the 2.31 mV measured. Both say that the load devices
dominate. The degeneration keeps the amplifier's gm near 30 uS for the loop, so a current
error in the folding sources or the mirror is divided by that small gm. The input pair and
the tail matter less.

The amplifier was left as it is. Its 2.31 mV is about 5% of the variance of the 10.1 mV
untrimmed spread, and after trim it gives a slope of 7.7 uV/K sigma, against the 41.6 uV/K
sigma of the slope over the samples below. The folding sources could only be improved by a
larger gate area at the same W/L. Four times the area puts about 15 pF on their bias node,
which its 2 uA diode would need about 5 us to pull down when RAMP starts, while the READY
margin at 4.4 MHz is 1.16 us at its smallest (enable, sf_cold).

Trimmed samples over temperature
--------------------------------

Every run of pvt searches its own code at 27 C, 1.8 V and 1 mA, keeps it, and sweeps -40 to
125 C at 0.1 and 2 mA at the row's supply. It prints the worst error, the code, the slope at
0.1 mA between -40 and 125 C, and the box-method TC at 0.1 mA,
box_tc_ppm = (max - min)/(1.2 V x 165 K).

The row vout_pvt_mismatch holds 10 samples at tt, at 1.62 and 1.98 V, to the specification's
2.5%. The figures below are from that row's runs (pvt, tt, 10 samples, read by
scripts/pvt_spread.tcl):

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.62 V
     - 1.98 V
   * - Worst error
     - 0.25 to 0.75%
     - 0.22 to 0.75%
   * - Codes
     - 11 to 21
     - 11 to 21
   * - Slope
     - -31.8 to +88.8 uV/K, sigma 41.6 uV/K
     - -29.9 to +88.9 uV/K, sigma 41.2 uV/K
   * - Box-method TC
     - 17.1 to 74.0 ppm/C, mean 37.5 ppm/C
     - 17.0 to 74.1 ppm/C, mean 37.2 ppm/C

The slope follows the code (correlation 0.86 at 1.62 V and 0.85 at 1.98 V, 9.4 to 9.7 uV/K per code step), so most of the
spread that the trim removes at 27 C is not PTAT and comes back over temperature.

`make pvt_mismatch` runs 30 samples at 1.8 V outside CI and passes the run logs to
scripts/pvt_spread.tcl, which prints the spread (its cases are in tests/pvt_spread.test). One
run gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - 30 samples at 1.8 V
   * - Worst error over temperature and load
     - 0.23 to 0.90%, sigma 0.18%
   * - Codes
     - 9 to 22
   * - Slope at 0.1 mA
     - -31.9 to +106.9 uV/K, mean +28.1 uV/K, sigma 40.5 uV/K
   * - Box-method TC
     - mean 38.5 ppm/C, worst 89.1 ppm/C
   * - Slope against code
     - correlation 0.81, 8.9 uV/K per code step

The target takes 3.5 minutes on two simulations at a time. One pvt run takes 9 to 18 s
(12 s median over the 30 runs of the row vout_pvt_mismatch and the corners).

The mean box-method TC of 38.5 ppm/C is above the specification's stretch figure of 30 ppm/C
(which is judged on the model, not built yet). With the error amplifier's share at 7.7 uV/K
of the 40.5 uV/K slope sigma, the rest of the non-PTAT spread has to be found in the
reference: the OTA offset times its gain to VBG and the divider ratio.
