Design failures
===============

Each failure met while the blocks were designed, with its cause and its fix. The figures come
from block runs made outside signoff while each block was designed, with ideal sources standing
in for the neighbouring blocks, and those scratch decks were not kept. Bandgap figures are at
typical (tt, 1.8 V, 27 C) unless a corner is named. The sequencer failure was found in the
enable bench at typical.

Bandgap and bias
----------------

Bias never started
   The drain of the eight-unit NMOS in the beta multiplier was wired to a dead node instead of
   the PMOS gate line. It was reconnected.

No headroom at 1.62 V and -40 C
   The pfet_01v8 load and core driver need about 1.26 V of source-gate voltage when cold,
   which pushed the nfet_01v8_lvt pair into triode. The load gates and the driver gate now sit
   one nfet follower below their drain nodes.

Loop gain of 35 dB
   The long lvt pair (W = 20 um, L = 15 um) has an output conductance near 50 nS. A cascode
   biased from VBG latched when VBG overshot towards VDD. Self-cascode devices on the inputs
   raised the loop gain to 43 to 47 dB without that hazard.

Hidden oscillation in the level-shifted mirror
   The follower inside the mirror closes a local loop with gain. Broken at VBG the bandgap
   loop still showed more than 60 degrees, but a transient step rang near 1 MHz. DMX now
   carries 0.5 pF, which makes it the dominant pole of the local loop.

Overshoot towards VDD from a lagging feedback signal
   The feedback is the small difference between the TB and TA fractions of VBG. The OTA input
   capacitance delayed TB behind TA through the trim tree and cost about 40 degrees at
   300 kHz. TA now passes five always-on gates and sees 1 pF, so both inputs lag alike.

Untrimmed spread of 17 to 19 mV
   The lvt PMOS load (10.9 mV um) and 0.69 um resistors under the taps dominated the spread
   of VDIV. Regular PMOS loads in strong inversion and 1.41 um core resistors brought the
   sigma over 10 samples to 10.9 mV.

Slow start-up of 5.4 us
   DMX floated high while off, and the mirror took long to recover. DMX is now held at VDD
   while EN is low and is pulled to its operating point by the start-up before release.

Second operating state at sf, 1.62 V and -40 C
   The start-up comparator's pfet_01v8 diode needed 1.12 V at 0.125 uA there, so DB sat
   near 0.51 V. With VBG above 1.46 V the VBG device went into triode, the tail node followed
   DB, and the four TA devices took the tail back. DA fell, HOLD rose, and the start-up held OUT
   low, so the core stayed at VBG = 1.540 V and VOUT = 1.319 V. A block run with VBG forced
   from 0 V to VDD showed HOLD falling at 0.86 V and rising again at 1.456 V. The mirror is now
   pfet_01v8_lvt (W = 1 um, L = 4 um, 0.81 V at the same corner), and in the same run HOLD
   stays low up to VDD at all 21 corners tried (the five locked corners and sf and fs at
   -40 and 125 C, 1.62 and 1.98 V, res and cap high and low).

Start-up released at zero current
   With a pfet_01v8_lvt mirror of W = 1 um, L = 1 um, the mirror leaked 52 nA at fs and
   125 C, more than the four TA devices drew with no gate drive. DA rose as soon as EN did,
   with VBG still at 0 V, and HOLD never asserted. The mirror is now L = 4 um (4.9 nA) and a
   sink of about 25 nA from IB holds DA low. A single W = 0.42 um, L = 16 um sink (50 nA)
   moved the trip to 65 to 100 mV and the start-up to 3.9 us at sf, -40 C, so two such devices
   are stacked (trip 52 to 86 mV over the 21 corners).

Larger input pair and the bandgap loop
   The pair's gate capacitance delays TB through the trim tree more than TA through its dummy
   gates. With W = 40 um the bandgap loop had 42 deg at tt and 36 deg at ff_cold, and with
   W = 80 um 20 and 13 deg (bgloop, schematic, scratch copies of bg_ota). A capacitor on TA
   restores the match, but 1.15 pF for W = 40 um took the start-up to 5.9 us at sf, -40 C.
   The pair is W = 30 um with 0.29 pF on TA.

Stacked loads slowed the start-up
   Two L = 20 um loads in series halve the load's share of the offset, but the start-up
   took 4.4 to 4.6 us at sf and ss, -40 C. Single L = 20 um loads were kept.

Loads off the driver's current density
   Doubling the OTA tail to 2 uA with the W = 4 um loads left them at twice the driver's
   current density, and OUT no longer tracked DMX. The systematic offset went from -0.03 to
   0.20 mV and VBG rose 3.8 mV at tt (offset bench). The loads are now W = 8 um.

Start-up past 4 us with the drawn core and the larger pair
   With the drawn core (CTA at 1.6 pF) and the 450 um2 pair together, startup gave 4.60 us at
   sf_cold and 4.40 us at ss_cold after 100 us off. After the release the mirror node DMX
   slewed down from its start-up level, the driver let go, and VBG dipped to 0.69 V before it
   settled. Taking the 0.29 pF off TA gave 4.07 us and 44.6 degrees in bgloop at ff_cold, and a
   smaller CTA traded phase margin for time in the same way. The start-up now pulls OUT with
   4 uA instead of 2 uA, so VBG is near 1.07 V when the release comes and the dip is shallower.
   startup gives at most 3.66 us (sf_cold, 100 us off) on the extracted core, and bgloop is
   unchanged because the sink is off after the release.

Trimmed part off the zero-TC point
   The divider (RDT 40.4 um over 33 units of 37 um) and R3 (78.2 um) were sized on the first
   circuit and were not revisited after the OTA change. The typical part then trimmed at code
   16 with VBG at 1.2392 V, about 9.6 mV above its zero-TC value, and VOUT rose by +31.5 uV/K
   from -40 to 125 C (pvt, tt, 1.62 V, extracted core, box-method TC 29.4 ppm/C). Since a slope
   s at VOUT puts VBG about s x 300 K / 0.968 above the zero-TC value, RDT was cut to 30.3 um
   (VDIV/VBG from 0.968 to 0.976), and R3 was lengthened 1.8% to 79.6 um, which takes the
   same 9.6 mV off the PTAT term so that the typical part still trims at code 16. The same run
   now gives +0.2 uV/K and 16.5 ppm/C, with VBG at 1.2296 V at code 16.

Chopped bandgap OTA
-------------------

These were met while the chopper was added to bg_ota, in bgloop, startup, offset and
chop_residual through `signoff sim`, and in block runs outside signoff with scratch copies of
bg_ota whose sizes were deck parameters.

OUT 55 mV above DMX with matched followers
   With MFR at MF's current density, OUT sat 37 to 61 mV above DMX over the five corners (op,
   phase 1). The old 40 mV between the follower densities had hidden that the L = 1 um driver
   needs 26 to 48 mV less source-gate voltage than the L = 20 um loads at the same density.
   Single-device runs of the driver against the loads gave the smallest spread with the
   driver at L = 2 um. MFR is now four copies of MF and MFRI four copies of MFI, because a
   W = 2 um, L = 2 um MFRI did not give four times the current of the L = 4 um MFI. OUT - DMX
   then spans -2 to +15 mV over the corners. Most of the spread follows the ratio of the core
   current to the tail current (8.25 at ff_cold, 8.9 at sf_cold), because the divider current
   does not scale with the PTAT core current.

Chopped VBG off the mean of the static phases
   chop_residual at tt gave VBG 8 mV above the mean of the two static phases (482 uV at the
   OTA input) with OUT 12.5 mV above DMX. The shift is linear in OUT - DMX (48 uV per mV at the
   input, zero near +2.5 mV) and grows faster than the chopper frequency (41, 482 and 1737 uV
   at 0.25, 1 and 2 MHz). Sense sources in a scratch copy showed no net charge per period
   through the output switches, but 2.4 fC a period flowing from TB to TA through the input
   switches. Minimum-size output switches halved the VBG ripple and left the shift alone;
   minimum input switches, a smaller self-cascode device, half of CMX and CTA from 0.07 to
   0.65 pF moved it by less than 15%; capacitors from each branch node to either pair gate
   and self-cascode gates tied to TA and TB made it larger. MF is now W = 5.2 um, which puts
   the zero at tt, but the shift is still 239 uV at ss_hot, -109 uV at ff_cold and 1.1 to
   1.3 mV at ss_cold and sf_cold. The cascoded OTA below removed it.

Chopped residual, further attempts
   Three more changes were run in chopmean at the five corners, nominal, with the chopper at
   0.9 MHz. Self-cascode gates tied to TA, or MCA to TA and MCB to TB, took the chopped VOUT
   23 to 26 mV below the static mean at ss_cold and sf_cold, against 15 mV. A tail mirrored
   from a replica of the core driver, so that the loads and the driver run at one density,
   let the bandgap settle in a second state with VOUT at 1.29 to 1.86 V at four corners. Two
   matched clock paths, each through one kit inverter, with a skew of 0, +-0.3 and 1 ns, left
   sf_cold 20 mV low whatever the skew, and moved tt from +0.1 to -2.4 mV, so the residual
   also depends on how the two phases cross. In the macro, with CH1 and CH2 from the
   sequencer at 4.4 MHz, ss_hot settled 33 mV low and was still rising 7 us after READY, so
   ready_after_settle gave -0.86 us there. In continuous mode the same run gives +1.49 us.
   The production mode therefore stayed continuous until the cascoded OTA below.

Chopped mean at the default reltol
   With reltol at its default of 1e-3, chopmean put the chopped VOUT 0.13 mV from the static
   mean at tt and 16.05 mV at sf_cold. The same deck at reltol 1e-4 gives 3.30 and 13.57 mV
   (scratch runs of its signoff deck, nominal part), because ngspice accepts each time point
   within reltol of 1.2 V, about 1.2 mV, and the chopped mean is built from such points.
   chopmean now runs at 1e-4 with a 30 ns step. Against reltol 1e-6 with a 20 ns step it stays
   within 0.7% of the chopped mean (26 uV at tt, 105 uV at sf_cold, where it is 15 mV) and within
   3 uV of the window drift. A 50 ns step put the drift 32 uV off at sf_cold and stopped one
   mismatch sample on a timestep too small, and reltol 2e-4 moved the drift at tt by 13 uV.

Averages that ran past their window
   ngspice's meas avg ends on the first time point at or after the end of its window and sums
   coarsely, so one-period means of the 21 mV VDIV ripple were off by tens of microvolts, as
   much as the window drift that they had to show. chopmean now takes each mean as a
   difference of integ() at time points that a source places on every window edge.

VOUT after READY in chopped mode
   With a 3-sigma OTA offset (1.32 mV at the input), the value that C2 keeps at READY is 0.007
   to 0.26 mV from the running mean of VREF, because VREF, filtered twice, crosses its mean near
   the chopper edges. VOUT is still 0.11 to 1.52 mV (ss_hot) from its settled value after READY,
   because the chopped mean has not finished settling from static phase 1, about 21 mV away,
   and the slower section then holds that error for R2 C2 (chopmean at each corner). Sampling
   the mean at READY would remove only the first part, so the filter is unchanged.

Step at READY from the ripple that C2 kept
   With the OTA at CLK/8 and a 3-sigma offset, C2 kept the ripple of VREF at READY's chopper
   edge, and VREF then moved by 0.76 (sf_cold) to 7.40 mV (ff_cold) through R2 C2 against the
   1 mV row. The ripple at VOUT was 0.77 mV at ff_cold against 0.5 mV (chopmean at each
   corner). C2 is now two equal halves that leave the soft start on successive chopper edges,
   READY's and ON_LATE's, and R2 C2 is 4 MOhm and 10 pF.

Halves sampled from a faster first section
   The halves alone (10 pF each then, with Rf at 21 kOhm) still left 2.95 mV at ff_cold. Once
   C2a has left rf_out, Rf charges only Cf and C2b, so rf_out moves faster through the next
   half period and C2b keeps a value beyond the mirror image of C2a's. From ON the first
   section now gains Rf2 in series, which keeps its time constant. Rf2 of 20, 24.6 and
   30 kOhm left 0.80, 0.43 and 0.06 mV at ff_cold (scratch copies of chopmean with the filter
   swapped), which puts VDIV's own source near 25 kOhm.

Soft start slowed by a larger C2
   With 25 pF charged in RAMP (Cf and two 10 pF halves, Rf cut to 21 kOhm to keep Rf C), READY
   rose 0.35 us before VOUT was within 1% at sf_cold with CLK at 4.4 MHz (enable), where it had
   risen 0.32 us after. The soft start draws its charge from VDIV, which fell from 1.205 to
   0.72 V as SS_N rose and took about 5 us to recover (a scratch copy of enable that saved the
   filter's nodes), so the charge sets the pace and Rf C does not. The halves are now 5 pF
   each, 15 pF is charged in RAMP against 20 pF before, and R2 went to 4 MOhm for the ripple.
   READY now rises 1.35 us after VOUT is within 1% in the same bench.

Held half in front of the regulator
   With C2a on VREF, VREF held C2a's sample for the half period up to ON_LATE, and VOUT's mean
   over the first period after READY was 4.1 mV off at ff_cold. C2b, which follows the soft
   start until ON_LATE, is now the half on VREF, and the same figure is 1.5 mV.

Halves of unequal load
   With C2b on VREF, the ea pair, the fast path and the route load C2b alone, and the step at
   ff_cold went from 0.02 to 0.32 mV. The held half now carries 0.15 pF of its own, and Rf2 was
   set again with it (0.24 mV at 25 kOhm, 0.04 mV at 29 kOhm). These steps were read against
   VDIV's means after ON_LATE, the first form of the figure below.

Step read against VDIV next to the switching
   The step was first read against VDIV's means over the two periods after ON_LATE, carried back
   along their trend. The switching of the sections changes the shape of VDIV's ripple there,
   and the figure read 0.39 mV at tt while VREF sat within 0.05 mV of the settled mean. The
   step is now read against the chopped mean of the first window.

Cascoded OTA, chopped mean against leakage at OUT and DMX
   The output choppers were moved to the cascode sources (the plan, Chopped bandgap OTA).
   With DMX parked by an nfet and OUT held by a pfet, the two nodes leaked about 1 nA apart
   at ss_hot. Both static phases then sat 76 uV apart at the OTA input (TA - TB), and the
   chopped VOUT sat 0.95 mV below the static mean at 0.45 MHz, because the pair's gate
   capacitance, moved between TA and TB at every edge, turns any static TA - TB into a
   current between the taps. Each node now carries an off twin of the other's switch, which
   gives 0.7 uV and -0.10 mV. These and the figures below up to the start-up come from
   scratch copies of chopmean with a second window 24 periods later, nominal part.

Input switch width
   With the output choppers at the cascode sources, the chopped mean follows the charge of
   the input switches. At 0.45 MHz, W = 2 um gave +0.19 mV at sf_cold and -0.10 mV at ss_cold
   and ss_hot, and W = 4 um gave +0.01, -0.44 and -0.20 mV. The switches are now W = 1 um
   (+0.08, -0.02 and -0.08 mV).

Chopper at CLK/4
   At 0.9 MHz the same part gave -0.37 mV at ss_hot (0.39 mV in chopmean with the final
   netlist), against -0.08 mV at 0.45 MHz, and at
   sf_cold the chopped mean moved from 0.04 to 0.09 mV between periods 8 to 12 and 32 to 36.
   The benches now chop at CLK/8. At the fast end of that range (0.55 MHz) ss_hot and sf_cold
   give -0.12 and +0.13 mV. The sequencer's divider now makes CLK/8 as well.

Ripple and single samples at CLK/8
   At 0.45 MHz the ripple of a 3-sigma part is 0.53 mV against 0.5 mV, and single samples sit
   0.06 to 1.0 mV from their static mean against 0.2 mV (chopmean, 10 samples at tt, seed 1).
   The residual over 30 samples is within its budget (mean -0.8 uV, sigma 22.3 uV at the OTA
   input, make chop_residual with the earlier chop_residual bench at ngspice's default
   reltol; chopmean at reltol 1e-4, which make chop_residual now runs, gives -12.6 uV and
   21.9 uV over 29 samples, one sample's run having stopped on a time step) and does not
   follow the sample's offset. A larger CM would cut
   the ripple but slow the start-up (below). The two-half filter with R2 at 4 MOhm took the
   ripple to 0.24 mV at worst (below). The single samples are still open, and with them the
   rows chop_mean_difference and chop_mean_difference_mismatch: the three attempts on this
   topology are the leakage twins, the input switch width and the chopper frequency above.

One mismatch sample stopped on a time step
   make chop_residual (chopmean, 30 samples at tt, seed 1) lost sample 16 to "timestep too
   small" at 10.2 us, near an edge of the chopper. The other 29 give the residual's figures.
   The row's 10 samples in CI do not reach it. This is not mended.

Chopped wake slow after the soft start
   With CLK at 4.4 MHz, the fast end of its range, the wake at ss_cold stayed outside 1% of
   VOUT's settled level until 15.21 us after EN, and READY rose 3.70 us before VOUT was within
   1% (burst against the mean of the two static phases, signoff sim). When the soft start
   loads VDIV at the start of RAMP, VBG falls and then overshoots by about 50 mV. Unchopped,
   the bandgap loop is back within 1 mV about 2 us later; chopped, VBG was still 31 mV high
   9 us after EN (mean over a chopper period, a scratch wake deck), so VDIV was about 16 mV
   high when READY and ON_LATE released the slower filter section, which kept the excess with
   its 40 us time constant. This was also the late
   overshoot of 0.96% in enable at ss_cold. In ldo_analog alone at ss_cold, with VBG knocked
   down by 5 uA drawn from VDIV for 0.5 us, the chopped loop settled with a time constant near
   1.7 us against 0.3 us unchopped; the same with the load-side chopper held still, about
   1 us with a pair of one twenty-fifth the area, and 0.6 us with the chopper at CLK/16. Each
   chopper edge moves the pair's gate charge between TA and TB. Attempts, in scratch copies:
   the chopper at CLK/16 (chop_ripple 0.86 mV at ff_cold, row at most 0.5 mV); twice the tail
   current (bgloop 48.4 deg at ff_cold, and the chopped mean 0.54 to 1.44 mV because the loads
   left the driver's current density); a capacitor on TB equal to CTA (1.7 times faster, not
   enough); a pair of 220 um2 (wake
   8.96 us at ss_cold and bgloop 71.2 deg, but startup_code_ends 4.63 us at sf_cold, code 0,
   100 us off, past its 4 us). Chopping only from the middle of RAMP was synthesised but its
   wake was not run to the end: by the chopped time constant, a part with a 3-sigma offset would
   still be moving from static phase 1 to its chopped mean at READY. The pair is now 300 um2 (W = 24.5 um, L = 12.25 um): the
   offset bench gives 0.456 mV sigma (0.431 mV before), chopmean's 3-sigma part carries
   1.37 mV. make check on the circuit gives the wake at CLK 4.4 MHz within 1% 9.36 us after EN
   (sf_cold), READY at least 2.14 us after that, enable at 3.6 MHz 10.57 us with 0.43%
   overshoot (0.96% before), bgloop 65.3 deg, startup_code_ends 3.99 us (ss_cold, code 31,
   1 us off; 3.88 us before), chop_mean_difference 0.294 mV (0.293 mV before) and
   chop_mean_difference_mismatch 0.63 mV (0.70 mV before).

Cascode bias late at wake
   The first NMOS cascode bias was a two-diode stack to VSS fed with 0.5 uA, and the cascodes
   were W = 16 um, L = 2 um. VCN was still below 1 V 1 us after EN, and its fixed level held
   the pair's drains near 0.6 V, so the pair went into triode while TA overshot towards 1.1 V.
   startup gave 4.67 us at ss_hot, code 31, 100 us off, and bgloop 50.7 degrees
   at ff_cold. VCN now sits one long lvt diode above the tail, and the cascodes are L = 1 um.

Kicks that starved the pair
   Pulling VCP low and feeding VCN from VDD until the release brought both cascodes up within
   0.25 us. With VCN fed from a mirror of the kicked VCP, or from a short pfet, the diode from
   VCN into the tail carried more than the tail sinks, the pair carried nothing until VCN
   settled, and a scratch copy of startup gave 4.2 us at ss_hot, code 31. VCN now has a
   diode of its own and a long kick device.

Undershoot after the start-up overshoot
   VBG still overshoots to near VDD before the release. The cascoded OTA, with far more gain,
   then drove OUT past its level, VBG fell to 0.84 to 0.95 V, and at ss_cold and sf_cold this
   armed the start-up again (4.2 to 4.8 us at code 31, 100 us off). Other attempts, at the
   worst of sf_cold, ss_cold and ss_hot in scratch copies: a latch that keeps the start-up
   released (5.0 us, slow climb from 0.84 V), OUT tied to DMX during the start-up instead of
   the pull (5.5 and 6.7 us, the release toggled), pulls on OUT of 2, 4 and 12 uA (5.7, 5.6
   and 5.1 us), CMX of 0.25 and 1 pF (4.9 and 4.7 us), CM of 0.58 pF (5.4 us) and a pair with
   L = 10 um (4.5 us). About 150 kOhm in series with CM, which is now 0.34 pF, damps the
   return. startup now gives at most 3.88 us (ss_cold, code 0, 100 us off) over codes 0, 16
   and 31, and bgloop at least 53.5 degrees in both phases (signoff sim, five corners), so
   the rows hold. 11 of the 30 cases, all at ss_hot, ss_cold and sf_cold, are still above the
   3.2 us budget.

Bandgap margin with the switches and the longer driver
   The switches and the L = 2 um driver took bgloop at ff_cold from 50.4 to 49.4 degrees.
   CTA up to 0.65 pF or CM up to 0.45 pF each gave 55 degrees, but CTA alone slowed the start-up
   at ss_cold past 4.5 us, and CM alone took ss_hot, code 31, to 4.4 us. CTA and CM are now both
   0.39 pF, for 53.4 degrees.

VBG pinned at VDD after the release
   With the switches in, the start-up often left VBG at VDD for about 1 us after HOLD fell,
   because DGR slews from VDD to about 0.25 V (sf_cold) on the load gates with the 2 uA of
   MFRI. A sink on DGR and a stronger sink on DMX while HOLD is high left the mirror far from
   its operating point and gave 3.9 to 4.4 us. Pulls on OUT of 2, 4, 6, 8 and 12 uA were
   tried. 8 uA gives at most 3.94 us over codes 0, 16 and 31 (ss_hot, code 31, 1 us off) and
   3.38 us at code 16, so the 3.2 us budget is still missed.

READY before VOUT with the slower filter section
   With Rf at 32.5 kOhm, so that Rf (Cf + C2) stayed at 0.65 us, enable at ss_hot and CLK at
   4.4 MHz gave READY 1.32 us before VOUT was within 1%, against +0.25 us with the first
   release's filter and the chopped OTA. Rf at 26 kOhm and a bypass pfet of W = 8 um give
   -0.87 us in chopped mode. In continuous mode, with the same filter, READY rises 1.49 us
   after VOUT is within 1% there, so the miss was the chopped residual settling (below).

Error amplifier and pass stage
------------------------------

Folding sources in triode
   With the folding sources at W = 12 um, L = 2 um, only 0.26 V was left across them in a
   block run, and the cascodes carried 1.6 uA instead of 6 uA. The sources are now W = 56 um, L = 4 um,
   with a longer diode and cascode-bias device.

Line regulation of 5 to 10 mV
   In the regulator's block DC runs, short cascodes (L = 0.5 um) and about 0.14 V across the
   mirror bottoms let the output follow VDD. L = 1 um cascodes and an L = 8 um NMOS
   cascode-bias device brought it under 1.4 mV between 1.62 and 1.98 V.

Fast path fighting the loop
   At ff, -40 C and 1.62 V the fast path pulled VOUT 10 mV low, because its narrow reference
   device (W = 0.42 um) tracked poorly and the VREF-side pair device sat in triode with 22 mV
   across it. The reference is now ratioed by length (W = 1 um, L = 10 um), the pair is
   L = 4 um and its PMOS mirror W = 8 um, L = 0.5 um.

Droop sink too slow
   A W = 50 um, L = 0.5 um droop sink loaded the detector node, and the undershoot grew to
   112 mV at ss, 125 C. It is now W = 21 um, L = 0.15 um.

Bang-bang fast path
   A comparator switching a fixed 20 uA sink onto PG pulled PG too far. VOUT fell 135 mV on
   the load step and then rose to 1.38 V. The fast path now gives a current proportional to the
   excess beyond a dead zone of about 24 mV, in both directions.

Compensation returned to a cascode node
   With Cc (20 pF) from FB to the output-side folding node and an ea gm of 38 uS, the phase
   margin was 7 to 20 degrees, because the cascode's 1/gm in series with Cc gives a poorly
   damped pole pair. Lowering the gm to 4.6 uS with 2 pF restored 55 to 67 degrees, but the
   offset over 12 mismatch samples grew to -33 to +36 mV and the supply rejection at 100 kHz
   stayed near 10 dB, because PG follows only about half of VDD through the pass device's
   gate-drain capacitance. Cc is a plain Miller capacitor from PG to VOUT again, and the
   supply rejection row stays open.

Bleeder current
   A plain 10:1 copy of the 2 uA bias gave 25 uA, because the bleeder sits at 1.2 V while its
   diode sits near 0.7 V. The bleeder width was reduced to W = 17 um for 20.4 uA.

Rise source leaking onto PG when hot
   At ff, 1.62 V, 125 C the regulator's DC loop gain was 22.4 dB at 2 mA (68 dB at tt), VOUT
   sat 15 mV under VREF, and pvt at ff_cold and 1.62 V gave 1.53% with a slope of -37 uV/K.
   An operating-point run outside signoff, printing vds against vdsat for every device of ea
   and pass_stage at that point, found no amplifier device out of saturation (the mirror
   bottoms kept the least margin, 60 mV, and the two cascode-bias devices run in triode by
   design). It found the rise mirror output XMfmor in triode (vds 31 mV against a vdsat of
   69 mV), as intended at rest, which leaves the rise source XMfrs with 31 mV of source-gate
   voltage. That W = 21 um, L = 0.15 um pfet_01v8 still carried 0.46 uA at ff and 125 C, with
   0.98 uS of output conductance and 5.25 uS of gm at PG, so the fast path held VOUT instead
   of the error amplifier. XMfrs and XMfrd are now pfet_01v8_hvt at the same size, and XMfrs
   leaks 1.5 nA there. The loop gain at that point is 46.4 dB at 0.1 mA and 47.2 dB at 2 mA
   (loop), and pvt at ff_cold and 1.62 V gives 0.57% with +20 uV/K. Standard devices with
   L = 0.5 um also stopped the leak, but the release overshoot at ss_hot grew from 113 to
   141 mV (ldstep), against 109 mV with the high-Vt pair.

Loop gain at 125 C held by the droop sink
   With the rise source mended, the loop gain at 125 C is still 42 to 49 dB (loop at ss_hot
   and at the hot crossings), against 82 to 89 dB when cold. The droop sink XMfds
   (W = 21 um, L = 0.15 um) sits with about 0.1 V on its gate and conducts 2.3 nA when hot,
   and the droop node moves about three times as much as VOUT, so the sink adds about 0.2 uS
   at PG. With the sink taken out, the loop gain at ff, 1.62 V, 125 C was 70 to 76 dB.
   L = 0.5 and 1 um did not raise the loop gain, and the kit has no high-Vt nfet_01v8. The
   gain left holds VOUT within 1.2 mV of VREF at 2 mA, so the sink stays as it is, and a row
   of ours holds the loop gain at ff, 1.62 V, 125 C at 40 dB or more.

Dip after the load release
   After the 2 to 0.1 mA release at ss_hot VOUT rose 109 mV and then fell 37.7 mV below its
   settled level (ldstep). The rise source, 50 times its diode, pulled PG near VDD and held it
   there until VOUT was back inside its window, and the error amplifier then had to slew PG
   down while VOUT fell at 0.24 V/us into the 500 pF. A lower reference for the rise mirror
   (XMfrefr at L = 16 um) took the dip to 27.9 mV and the peak to 142 mV. A lower droop
   threshold (XMfrefd at W = 0.84 um) cut both the dip and the undershoot, but its sink then
   conducted at rest when hot and the loop gain at ss_hot fell from 43.8 to 2.3 dB. XMfrs at
   12 times its diode gives a dip of 4.1 to 13.8 mV and a peak of 74.6 to 129.5 mV over the
   five corners, with the loop gain unchanged.

Reference filter
   With Rf at 200 kOhm, VREF was too slow at ss, 125 C, where res_high_po runs high. At
   120 kOhm VOUT overshot 29% at ff, -40 C. Rf was set to 160 kOhm.

READY before VOUT at fast transistors with high passives
   At ff, 1.62 V, 125 C with res and cap high, a crossing outside the locked corners, READY
   rose 0.14 us before VOUT had settled within 1% with CLK at 4.4 MHz (enable, make
   crossings), because the reference filter, 45% high, took most of RAMP. Rf is now
   130 kOhm. The margin there is +0.84 us, and at ff_cold the enable overshoot stays at 0%.

Sequencer
---------

Sequencer upset in the macro benches
   In the first whole-macro transients the sequencer counted wrongly, raised READY after a few
   clocks, or cleared itself at clock edges, while the same netlist ran correctly alone. The
   kit's cell netlists carry no junction areas, so their inner nodes hold less charge than
   ngspice's default chgtol, and the step control stepped over flop transitions once the large
   analog nodes were in the matrix. A 0.1 ns step gave the right sequence. The macro benches
   set chgtol=1e-16 and trtol=1, which gave the same sequence as the 0.1 ns run at typical
   (EN_BIAS 3 CLK, EN_EA 16 CLK and READY 32 CLK later) at about a tenth of the cost.

No slack in the macro benches' step control
   To cut the cost of CI, looser settings were tried on enable at typical with CLK at 4.4 MHz.
   trtol=7 left VOUT unregulated, trtol=2 gave 8% overshoot and chgtol=1e-15 left VOUT 8 mV
   low, each a sequencer upset as above. method=gear kept the right sequence with 40% more
   time steps, and a 100 ns maximum step saved 4%. Nine in ten time steps lie within 11 ns of
   a clock edge, at steps of a few picoseconds, so a macro bench costs in proportion to its
   clock edges. The settings stay, and the benches stop as early as their figures allow.

Trim copy switched out by .if
   The burst's trim copy was first put in an .if block, to be dropped by alterparam and reset
   before the transient. No run got past the netlist: with an .if in the deck ngspice reads
   the kit's parameters in file order, and the corner files define some of them (rrdl, cp1f)
   after their first use. The trim now runs in a deck of its own from benches/burst.tcl.

Merged output flops
   Yosys put EN_BIAS and EN_BG, and EN_EA and SS_N, on shared flops with a buffer, so the
   outputs no longer came straight from flops. read_slang gives $aldff cells, on which a keep
   set on $adff did nothing. The synthesis script now sets keep on every flop type after proc.

Unconnected tie output
   The synthesised netlist leaves the LO pin of its conb_1 open. The netlist script names
   unconnected outputs after their instance and rejects only unconnected inputs.

Phase drivers removed by the flow
   The kit buffers that drive CH1 and CH2 survived synthesis, but global placement in the
   OpenROAD flow removed them with the other synthesis buffers and drove both ports from the
   flops through its own port buffers. The routed block then no longer held the netlist that
   the transistor benches simulate. The flow now marks both drivers dont_touch before the
   floorplan.

Edge-triggered clear in simulation
   With EN low from time zero the RTL flops stayed unknown in Icarus, because an edge-triggered
   clear sees no negative edge. The testbenches start with EN high and drop it.

Gate-level unit delays
   The 1 ns flop delays of the kit's Verilog models raced the 1 ns glitch check. The outputs
   are checked 5 ns after EN falls.

Output flops merged again in the stock flow
   The first `make flow` synthesised rtl/ldo_seq.sv with the flow's own Yosys script, which
   merged the output flops as above (10 dfrtp and 1 dfstp against 12 and 1 in build/ldo_seq.v).
   The flow now starts from build/ldo_seq.v (SYNTH_NETLIST_FILES), so the routed block holds the
   netlist that the transistor benches simulate.

Planted logic fault read as a crash
   With the counter planted four bits wide, the testbench counted 219 failed checks, but `make
   logic` then exited with an error, so signoff saw a run without a figure, which is no catch.
   The bench now fails only when vvp stops or prints no count, and signoff judges the count.

Bandgap core layout
-------------------

The first four were met while layout/bg_core.tcl was brought to a clean `signoff run
signoff/bg_core.toml --only drc,lvs,pex`, the last in bgloop on the extracted core.

Stale cells on a second run
   The second run of the script loaded the cells that the first had saved in build/layout,
   so the generators tried to change existing instances and stopped ("can't read delx").
   Magic still exited with 0, and the checks read the old GDS again. The script now empties
   build/layout before it starts, and `make layout` fails when no GDS was written.

Unused gate contacts below the met1 area rule
   The MOS generators draw a gate contact at both ends of the gate, and the unused one is a
   0.29 by 0.23 um met1 pad (0.067 um2) against the 0.083 um2 rule: 144 errors in the KLayout
   deck, 435 in Magic. A 0.43 by 0.26 um pad is now painted over the unused contact.

Via pads too close on the trim inverter NMOS
   At W = 0.42 um the source and drain pads and the gate pad were 0.06 um apart in met2
   (10 errors in KLayout, 40 in Magic). The met2 pads are now cut to the via enclosure rule
   (0.32 um along the stub), which leaves 0.19 um.

Single-pickup track below the met3 area rule
   VDIV has one pickup in its channel, so its track was a 0.5 by 0.4 um pad (0.2 um2) against
   the 0.24 um2 rule. Every track now runs 0.35 um beyond its outer pickups.

Bandgap phase margin lost to the tap wiring
   The first drawn core gave every net one track of one wide channel, so each tap of the trim
   string and each node of the selector tree carried about 55 fF of wiring (1.4 pF over the
   taps, 1.4 pF over the tree). That delays TB behind TA, and bgloop on the extracted core
   fell to 44.9 degrees at tt and 39.0 degrees at ff_cold (59.1 and 54.9 on the schematic).
   The selector now stands over the string, each tap under the gate that it feeds, each
   later gate between the two that drive it, and the taps and each tree level share one
   track. That brought a tap to about 11 fF and the margin to 48.7 and 43.2 degrees. The rest
   was balanced on the TA side. CTA went from 22 to 28 um a side (1.6 pF), which gives 61.1
   degrees at tt and 55.8 at ff_cold extracted (70.1 and 65.9 on the schematic). At 30 um the
   margin grew further, but the start-up after 100 us off at ss_cold slowed to 3.86 us,
   against 3.31 us at 28 um.

Tcl procedures
--------------

Drift read from the wrong table
   ngspice splits a print wider than 80 columns into tables that repeat only the index. The
   first drift reader took the first vector of any table as the temperature, so a value
   column in the second part of a wide print was fitted against another value column and gave
   14.9e6 uV/K (the ptat_offset case of tests/cases/drift_cases.sp). The reader now takes only
   a table whose first vector is named temp..., and the case deck prints at most three values
   a table.

Verilog-A model
---------------

These were met while model/model_bench.tcl and model/records.tcl were brought up, at tt with
the extracted core.

Core balance 4.5 mV off at 125 C
   The VBE law was first fitted at 0.3 to 10 uA, and the core resistors were taken to track.
   Against the forced core the model was 0.9 mV high at -40 C and 4.5 mV low at 125 C. Fitting
   the law at the core's own two currents brought the law within 0.09 mV but left the core as
   it was. The short trim resistors carry more contact head than the 76 um units, so the Q2
   string has its own TC. A linear TC above the tap and a quadratic TC below it, fitted on
   the forced core, brought the balance within 0.75 mV.

Model without the fast path
   The first regulator had only the error amplifier. Three bursts of the record woke in
   10.8 to 11.1 us with 87 mV excursions on the load steps, and READY rose before VOUT was
   within 1%. The transistors' fast path slews PG well beyond the error amplifier's 8.7 uA.
   A dead-zone transconductance on each side, fitted on a sweep of pass_stage, gave 8.7 us
   and 60 mV.

RAMP of 26 CLK in d_cosim
   The adc_bridge in front of the sequencer had in_low = 0.8 V and in_high = 1.0 V. An edge
   that a time step left inside that band passed through X, and Verilog takes both 0 to X and
   X to 1 as rising edges, so some clock edges counted twice. The bridge now has one
   threshold at 0.9 V, and RAMP lasts 32 CLK as in tb/ldo_seq_tb.sv.

Printed values split by ngspice's notes
   ngspice writes its gmin-stepping notes to stderr, and with both streams in one log a note
   landed inside a printed value, so a temperature lost one point. The decks now write stderr
   to a file of its own, which is still searched for errors.
