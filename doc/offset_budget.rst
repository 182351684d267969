Offset budget
=============

The 27 C trim acts on the PTAT resistor only, so it removes a PTAT error at every temperature
but turns any other error into slope. A constant offset E trimmed out at 300 K returns as
E (T/300 K - 1). Every error that is not PTAT therefore has to be small before the trim. This
note splits the untrimmed VOUT error into its sources and gives the share of each.

Method
------

In closed loop each amplifier's input offset appears as the voltage between its inputs.
benches/offset.sp runs the regulator at tt, 27 C, code 16 and 1 mA, and prints for each
mismatch sample:

- V(TB) - V(TA), the OTA offset referred to its input,
- VOUT - VREF, the error amplifier offset (FB is VOUT),
- VDIV / VBG against its typical value, the divider,
- what is left of the VBG error once the OTA's share is taken out, the core (pnp and
  resistor mismatch, which the trim sees as PTAT).

A 0 V source sits in series with TB at the OTA and with VREF at the error amplifier. Each
sample steps it by 1 mV to find the gain from that input to VOUT, and the share is the gain
times the offset. The four shares add up to the VOUT error within 0.5 mV in every sample of
the second run below, and in all but the two samples of the first run that are named below.

.. list-table:: Gains, typical part
   :header-rows: 1

   * - Input
     - To VBG
     - To VOUT
   * - OTA, in series with TB
     - -16.8
     - -16.3
   * - Error amplifier, in series with VREF
     -
     - 1.00

The OTA gain is close to (R1/R1a)(1 + R1/R3) times the divider ratio, as planned.

Shares
------

Both columns come from `signoff sim signoff/livewake_ldo.toml offset --corner tt --samples 100`
(schematic), before and after the OTA change below; the pair has since been made smaller (end
of the next section). The two runs draw different mismatch for
the error amplifier and the core, because the OTA has a different number of devices, so their
shares differ by sampling alone (about 7% for a sigma from 100 samples).

.. list-table:: Sigma of each share at VOUT, 100 samples
   :header-rows: 1

   * - Source
     - First circuit
     - 450 um2 pair
   * - OTA (input-referred sigma)
     - 8.27 mV (0.508 mV)
     - 6.98 mV (0.431 mV)
   * - Error amplifier
     - 3.27 mV
     - 3.00 mV
   * - Core, PTAT
     - 3.93 mV
     - 4.40 mV
   * - Divider
     - 0.15 mV
     - 0.17 mV
   * - VOUT error
     - 9.80 mV
     - 9.34 mV

The OTA was three quarters of the variance, and the only large share that is not PTAT besides
the error amplifier. The error amplifier offset is about 3 mV sigma at VOUT and is left to
cells/ea.spice.

In two samples of the first run (samples 20 and 40), a 1 mV step at the error amplifier input
moved VOUT by only 0.12 and 0.53 mV. There the fast path in pass_stage is active at rest and
holds VOUT itself, so VOUT - VREF in those samples is set by the fast path and not by the error
amplifier.

Inside the OTA
--------------

The kit draws a threshold mismatch of A / sqrt(W L) for each device (A = 5.456 mV um for
nfet_01v8_lvt, 5.856 mV um for pfet_01v8, 3.356 mV um for nfet_01v8). Each device's share at
the OTA input is that sigma for the pair of devices times the sensitivity of V(TB) - V(TA) to
a 1 mV source in series with one gate, found in a typical run.

.. list-table:: OTA input-referred sigma by device pair
   :header-rows: 1

   * - Devices
     - First circuit
     - 450 um2 pair
   * - Input pair MIA, MIB
     - 0.41 mV (W = 20 um, L = 15 um)
     - 0.32 mV (W = 30 um, L = 15 um)
   * - PMOS loads MLA, MLB
     - 0.31 mV (W = 4 um, L = 20 um, 0.5 uA)
     - 0.24 mV (W = 8 um, L = 20 um, 1 uA)
   * - Self-cascodes MCA, MCB
     - 0.08 mV
     - 0.15 mV
   * - Followers and driver
     - below 0.01 mV
     - below 0.01 mV
   * - Sum of squares
     - 0.52 mV
     - 0.42 mV

The load's share is its threshold sigma times gm(load)/gm(pair), which goes as 1/L and not
with area, and L = 20 um is the longest the kit models. It was lowered by doubling the tail
to 2 uA, since the pair's gm grows with its current in weak inversion and the load's only
with the square root. The loads were widened to W = 8 um with it, so that they still run at the
driver's current density and OUT still tracks DMX. Without that the systematic offset rose
from -0.03 to 0.20 mV (3.3 mV at VOUT).

The pair could not grow further. Its gate capacitance delays TB through the trim tree more
than TA through its dummy gates, and the bandgap loop's phase margin fell to 42 deg at tt with
W = 40 um and to 20 deg with W = 80 um. A capacitor on TA inside bg_ota restores the match
(0.29 pF for W = 30 um), but beyond that it slows the start-up past 4 us at -40 C. Stacked
loads (two L = 20 um devices) halved the load's share but also took the start-up to 4.4 us.

In chopped mode each chopper edge moves the pair's gate charge between TA and TB, which made
the chopped bandgap loop settle several times slower than the static one and the wake at
CLK 4.4 MHz miss 15 us at ss_cold (doc/design_failures.rst, "Chopped wake slow after the
soft start"). The pair is therefore 300 um2 again (W = 24.5 um, L = 12.25 um). By the sums
above its share is 0.39 mV and the OTA's 0.48 mV; the offset bench gives 0.456 mV over 100
samples at tt, against 0.431 mV with the 450 um2 pair (signoff sim offset, seed 1, one run
each). At VOUT that is 7.4 mV sigma in continuous mode, so the narrower side of the trim
range (about 27 mV) is 3.6 sigma away.

Trim
----

The trim27 row runs 30 mismatch samples at tt. The first column is from the README's run of
the first circuit, the second from a signoff run of the spec rows on the present OTA with the
schematic core, the third from the first chopped release's CI run, on that OTA with the
extracted core. The seeds are the same, but the draws are not, because the device count and
order differ between the three netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - First circuit
     - Now, schematic core
     - Now, extracted core
   * - Untrimmed error at code 16
     - -15.4 to +19.0 mV, sigma 10.1 mV
     - -19.8 to +12.1 mV, sigma 8.2 mV
     - -13.8 to +10.8 mV, sigma 6.6 mV
   * - Codes chosen
     - 9 to 22
     - 12 to 23
     - 12 to 21
   * - Worst trimmed error, 0.1 and 2 mA
     - 0.120%
     - 0.121%
     - 0.118%

What remains is the OTA at 0.43 mV and the error amplifier at about 3 mV. Trimmed at 27 C, an
OTA offset of 0.43 mV sigma leaves a VOUT slope of about 16.2 x 0.43 mV / 300 K = 23 uV/K
sigma, and the error amplifier's 3 mV leaves 10 uV/K. The chopped bandgap amplifier of later
work removes the first.
