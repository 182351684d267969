Mismatch over temperature
=========================

The production trim at 27 C moves only the PTAT resistor. An error that is proportional to
absolute temperature, such as the Delta-VBE error of the pnp pair, is cancelled at every
temperature. A constant error is cancelled only at 300 K and returns as
offset x (T/300 K - 1), which is -22% of it at -40 C and +33% at 125 C. Every such offset
therefore turns into slope after trim. We measured the error amplifier's share and the spread
of trimmed parts over temperature. All figures are at tt. The first runs were made on the
first circuit with the schematic core, the later ones after the OTA's offset repair (doc/offset_budget.rst)
with the extracted core, the last after the divider was centred, and each table says which.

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
scripts/pvt_spread.tcl), first on the first circuit with the schematic core, then in an
earlier release's CI run, after the OTA repair and with the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - First circuit, 1.62 V
     - First circuit, 1.98 V
     - Now, 1.62 V
     - Now, 1.98 V
   * - Worst error
     - 0.25 to 0.75%
     - 0.22 to 0.75%
     - 0.23 to 0.69%
     - 0.16 to 0.65%
   * - Codes
     - 11 to 21
     - 11 to 21
     - 14 to 19
     - 14 to 19
   * - Slope, sigma
     - -31.8 to +88.8 uV/K, 41.6 uV/K
     - -29.9 to +88.9 uV/K, 41.2 uV/K
     - -14.8 to +57.3 uV/K, 24.3 uV/K
     - -11.9 to +61.0 uV/K, 24.7 uV/K
   * - Box-method TC, mean
     - 17.1 to 74.0 ppm/C, 37.5 ppm/C
     - 17.0 to 74.1 ppm/C, 37.2 ppm/C
     - up to 47.8 ppm/C, 29.5 ppm/C
     - up to 50.8 ppm/C, 30.5 ppm/C
   * - Slope against code
     - correlation 0.86
     - correlation 0.85
     - correlation 0.76, 9.4 uV/K a step
     - correlation 0.75, 9.5 uV/K a step

The slope follows the code in both, so most of the spread that the trim removes at 27 C is
not PTAT and comes back over temperature.

`make pvt_mismatch` runs 30 samples at 1.8 V outside CI and passes the run logs to
scripts/pvt_spread.tcl, which prints the spread (its cases are in tests/pvt_spread.test). It
was run on the first circuit with the schematic core, and again after the OTA repair with the
extracted core:

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples at 1.8 V
     - First circuit
     - Now
   * - Worst error over temperature and load
     - 0.23 to 0.90%, sigma 0.18%
     - 0.19 to 0.77%, sigma 0.15%
   * - Codes
     - 9 to 22
     - 12 to 21
   * - Slope at 0.1 mA
     - -31.9 to +106.9 uV/K, mean +28.1 uV/K, sigma 40.5 uV/K
     - -24.1 to +95.1 uV/K, mean +35.7 uV/K, sigma 27.7 uV/K
   * - Box-method TC
     - mean 38.5 ppm/C, worst 89.1 ppm/C
     - mean 36.0 ppm/C, worst 79.2 ppm/C
   * - Slope against code
     - correlation 0.81, 8.9 uV/K per code step
     - correlation 0.80, 9.2 uV/K per code step

The target takes 3.5 minutes on two simulations at a time. One pvt run takes 9 to 18 s
(12 s median over the 30 runs of the row vout_pvt_mismatch and the corners).

The slope sigma fell from 40.5 to 27.7 uV/K with the OTA repair, but the mean box-method TC
stayed at 36.0 ppm/C, above the specification's stretch figure of 30 ppm/C (which is judged on
the model, not built yet). Two parts remained. The nominal part had a slope of +31 to
+33 uV/K at tt (pvt) and a box-method TC near 30 ppm/C, because the divider had been sized on
the first circuit, whose slope was +18 uV/K, and the trim landed VBG above its zero-TC value.
That part was removed by centring the divider (below). The rest is the non-PTAT spread: the
OTA's 0.43 mV sigma times its gain of 16 to VOUT, about 23 uV/K of slope sigma, and the error
amplifier's 7.7 uV/K. The chopped bandgap amplifier of later work removes the first.

Centred divider
---------------

The trim sets VDIV to 1.200 V, so the divider ratio decides where on its temperature curve
the trimmed VBG sits. A slope s at VOUT puts VBG about s x 300 K / 0.968 above its zero-TC
value, which for the +31.5 uV/K of the nominal part is 9.6 mV. We made two changes in
cells/bg_core.tcl and layout/bg_core.tcl:

- RDT from 40.4 to 30.3 um, which raises VDIV/VBG from 0.9680 to 0.9756 (1.2/1.2296).
- R3 from 78.2 to 79.6 um, which takes the same 9.6 mV off the PTAT term, so that the typical
  part still trims at code 16.

VBG of the typical part at code 16 and 27 C is now 1.2296 V (offset, tt), against 1.2392 V
before. The startup bench holds its level row against the new value, and the offset bench
takes its typical VBG and divider ratio (0.975632) from the same run.

The nominal part, trimmed at 27 C at each corner (pvt, samples 0, extracted core, slope and
box-method TC at 1.62 and 1.98 V, worst error at 1.62 V). ss_hot and ss_cold sweep the same
temperatures at the same supply and give the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Slope before
     - Slope after
     - Box TC before
     - Box TC after
     - Worst error before, after
   * - tt
     - 16
     - +31.5, +33.3 uV/K
     - +0.2, +2.0 uV/K
     - 29.4, 30.0 ppm/C
     - 16.5, 16.9 ppm/C
     - 0.49%, 0.33%
   * - ss
     - 16
     - +34.3, +35.3 uV/K
     - +2.9, +3.9 uV/K
     - 28.8, 29.4 ppm/C
     - 16.0, 16.4 ppm/C
     - 0.44%, 0.26%
   * - ff_cold
     - 16
     - +22.8, +27.0 uV/K
     - -8.0, -4.1 uV/K
     - 30.2, 31.0 ppm/C
     - 23.9, 21.2 ppm/C
     - 0.54%, 0.52%
   * - sf_cold
     - 17
     - +48.6, +50.1 uV/K
     - +17.0, +18.4 uV/K
     - 40.5, 41.8 ppm/C
     - 21.1, 21.5 ppm/C
     - 0.52%, 0.35%

At tt and 1.98 V the bow is now nearly symmetric. VOUT is 3.4 mV low at -40 C and 3.0 mV low
at 125 C, and it peaks at 27 C. Before, it was 5.4 mV low at -40 C and peaked 0.5 mV high near
50 C.

The new lengths changed the order in which Magic extracts the core's devices, so with the same
seeds the extracted runs after the change draw different mismatch for the core than those
before. On the schematic core the draws are the same, and there the untrimmed spread of trim27
hardly moved:

.. list-table::
   :header-rows: 1

   * - Figure, trim27 at tt, 30 samples
     - Before, schematic core
     - After, schematic core
     - After, extracted core
   * - Untrimmed error at code 16
     - -19.8 to +12.1 mV, sigma 8.2 mV
     - -16.2 to +15.1 mV, sigma 8.0 mV
     - -21.0 to +14.9 mV, sigma 7.6 mV
   * - Codes chosen
     - 12 to 23
     - 10 to 22
     - 10 to 24
   * - Error at code 0 and code 31
     -
     - -55.5 to -26.1 mV, +25.9 to +59.5 mV
     - -59.8 to -26.1 mV, +20.1 to +59.2 mV
   * - Worst trimmed error, 0.1 and 2 mA
     - 0.121%
     - 0.113%
     - 0.116%

Over temperature, the row vout_pvt_mismatch (pvt, tt, 10 samples, read by
scripts/pvt_spread.tcl) and `make pvt_mismatch` (30 samples at 1.8 V) give, on the extracted
core:

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 samples, 1.62 V
     - 10 samples, 1.98 V
     - 30 samples, 1.8 V
   * - Worst error
     - 0.33 to 0.70%
     - 0.29 to 0.65%
     - 0.19 to 0.92%, sigma 0.16%
   * - Codes
     - 13 to 19
     - 13 to 19
     - 10 to 24
   * - Slope at 0.1 mA
     - -45.4 to +21.2 uV/K, mean -8.3 uV/K, sigma 24.6 uV/K
     - -42.5 to +24.8 uV/K, mean -6.1 uV/K, sigma 25.1 uV/K
     - -59.9 to +56.5 uV/K, mean +3.8 uV/K, sigma 28.1 uV/K
   * - Box-method TC
     - mean 26.2 ppm/C, worst 43.1 ppm/C
     - mean 25.7 ppm/C, worst 41.1 ppm/C
     - mean 26.7 ppm/C, worst 53.3 ppm/C
   * - Slope against code
     - correlation 0.74, 9.1 uV/K a step
     - correlation 0.73, 9.1 uV/K a step
     - correlation 0.76, 7.4 uV/K a step

The mean box-method TC of the 30 samples fell from 36.0 to 26.7 ppm/C, and the mean slope from
+35.7 to +3.8 uV/K. The slope sigma (27.7 and 28.1 uV/K) did not change, because it is the
non-PTAT spread above. The worst error over temperature rose from 0.77 to 0.92% in the
30-sample run. Its worst sample (code 10) now has a slope of -60 uV/K, and its negative slope
adds to the bow at 125 C instead of cancelling it.

Stretch row on the mean trimmed TC
----------------------------------

The specification's stretch row asks for a mean box-method TC of trimmed samples of at most
30 ppm/C on the model. In continuous mode, in an earlier release's CI run, the model bench
gave 27.3 ppm/C at tt, 26.0 at ss_hot and ss_cold, 26.7 at sf_cold and 31.0 at ff_cold (200
model samples a corner, extracted core), so the row missed at ff_cold alone. Its best figure is 31.0 ppm/C at
the worst corner. Three attempts are recorded:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - OTA pair from 300 to 450 um2, tail 2 uA, loads W = 8 um (doc/offset_budget.rst)
     - OTA share at VOUT 8.27 to 6.98 mV sigma; 30 trimmed transistor samples 38.5 to
       36.0 ppm/C (make pvt_mismatch)
   * - 2
     - OTA pair grown further, W = 40 and 80 um (doc/design_failures.rst)
     - bandgap loop phase margin 42 and 20 deg at tt, 36 and 13 deg at ff_cold, below the
       specification's 45 deg; a capacitor on TA that restores it took the start-up to
       5.9 us at sf and -40 C, beyond 4 us; not kept
   * - 3
     - divider and R3 re-centred on VBG's zero-TC value (above)
     - 30 transistor samples 36.0 to 26.7 ppm/C; model 33.2 to 27.3 ppm/C at tt and 35.0 to
       31.0 ppm/C at ff_cold

What is left is the OTA's offset. Its 0.43 mV sigma at the input is about 7 mV at VOUT before
the trim, and the trim turns it into a slope of about 23 uV/K sigma (7 mV over 300 K), which
alone gives a mean box-method TC near 15 ppm/C. The nominal part's own bow is 17.7 to
24.8 ppm/C on the model, largest at ff, and with the slope spread on top of it the mean
reaches 31.0 ppm/C there. The pair cannot grow without the bandgap
loop's margin or the start-up (attempt 2), and the curvature can only go with a correction
that the plan does not have. The chopped bandgap amplifier named in the specification as later
work removes the OTA's share.

With the chopped OTA as the production mode the row is met at every corner: the model gives
20.0 to 23.1 ppm/C (ff_cold the largest; CI run of the README's results), because each sample
now draws the chopped residual, 19.1 uV sigma at the OTA input (21.9 uV in that run, with the
450 um2 pair), in place of the 0.43 mV offset.
On transistors, 30 samples at tt and 1.8 V give a mean box-method TC of 22.9 ppm/C, slopes of
-31.6 to +45.5 uV/K with a sigma of 18.4 uV/K, and almost no slope against the chosen code
(1.14 uV/K a code, correlation 0.11). That run is the signoff sim command of make pvt_mismatch
with seven jobs in place of two, followed by scripts/pvt_spread.tcl. What spreads the slope
now is no longer the OTA offset. By the same rule the error amplifier's offset (above), about
3 mV sigma, gives about 10 uV/K sigma of slope, a large part of what is left.
