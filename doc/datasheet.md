# livewake_ldo datasheet

livewake_ldo is a capacitor-less 1.2 V linear regulator hard macro in SKY130 for an always-on
domain that is powered in bursts. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C
with 1.8 V devices only, and uses the domain's own 500 pF of decoupling as its output
capacitor. A pnp_05v5 bandgap sets the reference. It is trimmed once, at 27 C, by a 5-bit code
on its PTAT resistor, so that the errors of the pnp pair, which are proportional to absolute
temperature, are cancelled at every temperature.

Every figure below names the run that made it and what was simulated:

- *extracted core*: transistors, with the bandgap core (pnp array, resistor strings, trim
  string and selector, divider) extracted from its layout with capacitance only, and the other
  blocks as schematics with estimated wire loads. This is what every signoff bench simulates.
- *model*: the Verilog-A model in model/, whose parameters come from block runs at the same
  corner (doc/model.rst).

Corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C, resistors and capacitors high),
ss_cold (the same at -40 C), ff_cold (ff, 1.98 V, -40 C, low) and sf_cold (sf, 1.62 V, -40 C,
high). Benches sweep temperature or supply themselves where a row asks for it. Mismatch
samples use the PDK's mismatch models at tt with fixed seeds.

## Using the macro

- Connect VOUT to the domain. Its own 500 pF of decoupling is the output capacitor with which
  every bench was run (cap_mim_m3_1 in the benches), and other values were not simulated.
- Hold EN low until VDD is valid. With EN low every branch is off, the clock is gated and VOUT
  is pulled down.
- Raise EN with CLK running. The sequencer enables bias and bandgap for 16 clocks (BG), then
  the error amplifier and the soft start of the reference for 32 clocks (RAMP), and raises
  READY. READY is a timer and not a voltage monitor. VOUT is within 1% of its settled level
  before READY rises at every corner with CLK at 4.4 MHz, where READY comes soonest (row
  ready_after_settle, at least 2.14 us before).
- Drive TRIM4..TRIM0 with the code found by the production trim. The code must be static.
- Hold CHOP high (chopped mode, the production mode) and keep CLK running while EN is high.
  CHOP is read while EN is low and held through the burst. Continuous mode (CHOP low) is a
  test mode with a trim code of its own (below).
- Load the output with 0.1 to 2 mA. The regulator sources current only.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of every block, the sequencer included |
| VSS | supply | 0 V | ground and substrate |
| VOUT | output | 1.200 V | regulated output, 0.1 to 2 mA into the domain's 500 pF |
| EN | input | VDD logic | high wakes the macro, low turns it off at once |
| CLK | input | VDD logic | sequencer clock, 4 MHz +-10% |
| CHOP | input | VDD logic | high selects the chopped mode, low the continuous one; read while EN is low |
| TRIM4..TRIM0 | input | VDD logic | static trim code, a higher code gives a higher VOUT |
| READY | output | VDD logic | the wake sequence has ended |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Load current | 0.1 | | 2 | mA |
| Output capacitance (domain decoupling) | | 500 | | pF |
| CLK frequency | 3.6 | 4.0 | 4.4 | MHz |
| Trim code | 0 | 16 | 31 | |

## Electrical characteristics

All figures come from the CI run of the README's results (`make check` on a clean clone) unless
another run is named. Min and max are over the five corners and, where a row has them, the
mismatch samples. Typ is the nominal part at tt. Every transistor figure is on the extracted
core, and the mean trimmed TC is the model's. The macro is in chopped mode (CHOP high), the
production mode.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| VOUT error after trim | 27 C, 1.8 V, 0.1 and 2 mA, 30 samples | 0.003 | | 0.120 | % | trim27, tt, samples |
| VOUT error over temperature with the 27 C code | -40 to 125 C, 0.1 and 2 mA, 1.62 and 1.98 V | | 0.30 | 0.41 | % | pvt, every corner (worst ff_cold, 1.62 V) |
| The same, 10 samples each trimmed at 27 C | as above, tt | 0.17 | | 0.44 | % | pvt, tt, samples |
| Box-method TC, nominal part | -40 to 125 C, 0.1 mA | 17.6 | 17.9 | 22.8 | ppm/C | pvt, every corner |
| Mean box-method TC of trimmed samples | -40 to 125 C, 200 model samples | 20.0 | 20.7 | 23.1 | ppm/C | model, every corner |
| Load regulation | 0.1 to 2 mA, 27 C | | 0.08 | 0.10 | mV | pvt, every corner |
| Average trim step per code | (code 31 - code 0)/31, 27 C | 2.61 | | 2.78 | mV | trim27 with its sweep, tt, samples, continuous, previous release (now make trim_sweep) |
| Trim range about 1.200 V | code 0 and code 31 | -54.6 | | +58.7 | mV | the same run |
| Untrimmed VOUT error at code 16 | 27 C, 30 samples | -11.2 | | +9.0 | mV | trim27, tt, samples (sigma 4.8 mV) |
| EN to VOUT within 1% of its settled level | 2 mA, CLK 3.6 MHz | 7.64 | 8.41 | 10.57 | us | enable |
| The same | 2 mA, CLK 4.4 MHz | 6.66 | 7.42 | 9.36 | us | burst |
| Overshoot after EN | 2 mA, CLK 3.6 MHz | 0.09 | 0.18 | 0.43 | % | enable |
| The same | 2 mA, CLK 4.4 MHz | 0.17 | 0.30 | 0.74 | % | burst |
| EN to READY | CLK 4.4 MHz | | 11.5 | | us | burst, tt |
| READY after VOUT within 1% of its settled level | 2 mA, CLK 4.4 MHz | 2.14 | 4.08 | 4.84 | us | burst |
| EN to VBG within 1% | after 1 and 100 us off, code 16 | 1.34 | 2.13 | 3.46 | us | startup |
| The same at codes 0 and 31 | after 1 and 100 us off | 1.51 | | 3.99 | us | startup |
| Undershoot, 0.1 to 2 mA in 1 us | | 61.6 | 70.9 | 77.7 | mV | ldstep |
| Overshoot, 2 to 0.1 mA in 1 us | | 74.6 | 104.7 | 129.6 | mV | ldstep |
| Dip below the settled level after that overshoot | | 4.1 | 9.7 | 13.7 | mV | ldstep |
| Regulator phase margin | 0.1 and 2 mA | 68.8 | 69.2 | 88.3 | deg | loop |
| Regulator unity-gain frequency | 0.1 and 2 mA | 159 | | 294 | kHz | loop |
| Regulator gain margin | 0.1 and 2 mA | 31.5 | | 42.6 | dB | loop |
| Bandgap loop phase margin | both chopper phases | 65.3 | 71.4 | 75.7 | deg | bgloop |
| PSRR at 100 kHz | 0.1 and 2 mA | 5.3 | 7.4 | 10.2 | dB | psrr |
| Output noise, 10 Hz to 100 kHz (estimate, one static phase) | 0.1 and 2 mA | 134 | 142 | 179 | uV rms | noise, every corner, signoff sim |
| Quiescent current | EN high, no load, CLK 4.4 MHz, 27 C | | 73.0 | | uA | iq, tt |
| Off-state supply current | EN low, CLK 4.4 MHz, 125 C | 0.085 | 0.27 | 1.28 | uA | ioff |
| Worst VOUT error in one burst | wake at 2 mA, 0.1 mA and back, shut down | | 0.043 | 0.34 | % | burst |

The slower filter section keeps the level of VDIV at READY and lets it go with a 40 us time
constant, so any part of the bandgap's recovery from the soft start that is not over by READY
stays in VOUT for tens of microseconds. With CLK at 4.4 MHz the wake is within 1% of its settled
level at least 2.14 us before READY (sf_cold); the overshoot after EN is at most 0.74%
(ss_cold) and the worst error of a burst 0.34% (ff_cold).

The specification's stretch row on PSRR (at least 30 dB at 100 kHz) is missed at every corner,
and the one on the mean trimmed TC (at most 30 ppm/C) is met. PSRR is low because the
Miller capacitor from PG to VOUT holds PG to VOUT rather than to VDD, so supply ripple reaches
the gate of the pass device only through the error amplifier.

Quiescent current by block, from make iq_blocks on the previous release's circuit (tt,
chopped, copies of the blocks on their own ammeters beside the macro, 70.97 uA for the macro in
that run's window). It was not rerun on this circuit, where it ran past its 30 minutes; the
cascoded OTA draws about 1.3 uA more (a scratch operating point), and the iq row gives 73.0 uA
for the macro:

| Block | Current |
|---|---|
| bias | 7.68 uA |
| bandgap core and OTA | 12.13 uA |
| error amplifier | 28.66 uA |
| bleeder | 19.60 uA |
| fast path and gate hold | 1.48 uA |
| sequencer, with the chopper divider and phase drivers | 1.31 uA |

## Trim

The production trim is run once, at 27 C, 1.8 V and 1 mA. ::trim::production in tcl/trim.tcl
simulates the macro in ngspice for each code that its search asks for. The search bisects the
code range 0 to 31 for the two codes that bracket 1.200 V and keeps the nearer of them, and
measures each code once. The procedure fails when VOUT is still outside
0.5% at the chosen code, and logs the mode, the code, VOUT, its error and the time taken for
every part (doc/production_trim.rst). On silicon the same search runs on a measured VOUT. The
trim is made in the mode in which the part will run: in chopped mode, the production mode, on
the mean of the two static phases, and in continuous mode on phase 1, each its own code.

| Figure | Value | Run |
|---|---|---|
| Codes chosen, 30 samples at tt, chopped | 13 to 20 | trim27, tt, samples |
| Codes chosen, 10 samples at tt, continuous | 11 to 22 | trim27, tt, continuous, samples |
| Code of the nominal part | 16 (17 at sf_cold) | pvt, every corner |
| Simulations for one trim, nominal part | 5 (35.7 s), code 16, VOUT 1.200062 V | make trim_macro, tt, chopped |
| Model samples within 0.5% at 27 C after the search | 200 of 200 at every corner | model |
| Model samples within 0.5% at 27 C, and within 2.5% from -40 to 125 C | 3000 of 3000, 3000 of 3000 | make trim_yield, tt, run on the first release's OTA (doc/model.rst) |
| Duty-cycled record of 30 bursts, wake to within 1% | 8.71 to 9.02 us | make records, model with the sequencer in Icarus, tt, run on the first release's OTA |

## What the trim leaves

The trim moves only the PTAT term of VBG. A PTAT error, such as the Delta-VBE error that
saturation-current mismatch leaves in the pnp pair and the ratio error of the PTAT resistors,
is cancelled at every temperature. Any error that is not PTAT is also cancelled at 27 C, but
returns over temperature as E (T/300 K - 1), which is -22% of it at -40 C and +33% at 125 C.
These residues set the spread of trimmed parts over temperature:

| Residue | Size | At 27 C before trim | After trim, at -40 C | After trim, at 125 C |
|---|---|---|---|---|
| OTA residual in chopped mode, times about 16 to VOUT | 19.1 uV sigma | -0.31 mV | -0.07 mV | +0.10 mV |
| OTA input offset in continuous mode, the same gain | 0.456 mV sigma | -7.4 mV | -1.66 mV | +2.39 mV |
| Error amplifier offset | 2.86 mV sigma | +2.86 mV | +0.64 mV | -0.93 mV |
| Resistor tracking, the Q2 string below the tap | 1 ppm/K | 0 | +0.11 mV | -0.27 mV |
| Resistor tracking, the Q2 string above the tap | 1 ppm/K | 0 | -0.12 mV | +0.31 mV |
| Q1 warmer than Q2 | 0.1 K | -1.97 mV | -0.33 mV | +0.52 mV |

These come from the model with the parameters of the first release's CI run at tt
(model_parameters.spice of the model bench), one residue at a time on the nominal part at code
16, with the error at 27 C taken out as the trim does it, in proportion to absolute
temperature, for an OTA offset of 0.431 mV. Both OTA rows are that run scaled to their
sigmas (19.1 uV chopped, 0.456 mV continuous, from make chop_residual and the offset bench on the
present 300 um2 pair), because the residue is linear in the offset; the model was not rerun for them. The sigmas are those the model's mismatch samples draw (doc/model.rst): the OTA's
from the offset bench (100 samples) and the error amplifier's from ea_offset in that run (the
CI run of the README's results gives 2.65 mV). The kit gives no TC mismatch
for res_high_po, so tracking is shown per ppm/K.

A gradient that is there at trim and stays is removed except for the residue above. One that
changes after trim is not: VOUT moves by about -20 mV per kelvin of Q1 over Q2. The trim is
made at 1 mA, so the pass device's dissipation at 2 mA (about 0.6 mW more at 1.8 V) must not
warm one side of the pnp array. Place the macro's core away from the pass device's heat, with
the array's axis of symmetry facing it.

On trimmed transistor samples in chopped mode the residues give slopes of -9.6 to +29.8 uV/K
at tt (mean +9.7, sigma 13.1 uV/K; pvt, tt, 10 samples at 1.62 and 1.98 V, CI run of the
README's results, mean box-method TC 20.7 ppm/C), against -54 to +39 uV/K (sigma 27 uV/K,
27.3 ppm/C) in continuous mode in the previous release's CI run. Over 30 samples at 1.8 V the
chopped part gives a mean box-method TC of 22.9 ppm/C (slopes -31.6 to +45.5 uV/K, sigma
18.4 uV/K; the signoff sim command of make pvt_mismatch with seven jobs, then
scripts/pvt_spread.tcl), against 26.7 ppm/C in continuous mode on the first release.

## Modes

With CHOP high the bandgap OTA is chopped at CLK/8 (0.45 to 0.55 MHz) from the start of RAMP
until EN falls. Its inputs are swapped by lvt transmission gates ahead of the pair, and the
pair's and the loads' drain currents are swapped at the sources of their cascodes, so both
offsets are modulated while the output node and the mirror node stay in place. The phases do
not overlap. The bandgap starts in phase 1, as in continuous mode. The reference filter's
slower section (4 MOhm and two halves of 5 pF, 4 kHz) removes the ripple. Its two halves
leave the soft start on the chopper edge of READY and on the next one, so together they keep
the mean of the ripple.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Chopper frequency | CLK/8 | 0.45 | 0.5 | 0.55 | MHz | by design (rtl/ldo_seq.sv) |
| OTA input offset, one static phase (continuous mode) | 30 samples, tt | -1.25 | 0.46 sigma | +0.81 | mV | make chop_residual, seed 1 |
| Chopped residual at the OTA input, against the static mean | 30 samples, tt | -36 | -11.4 mean, 19.1 sigma | +39 | uV | make chop_residual, seed 1 |
| Chopped VOUT against the static mean, part with a 3-sigma OTA offset (1.37 mV) | five corners | 0.04 | 0.27 | 0.29 | mV | chopmean |
| The same, single samples with no added offset | 10 samples, tt | 0.016 | | 0.63 | mV | chopmean, samples |
| Chopped mean, two windows 20 periods apart | five corners | | | 0.004 | mV | chopmean |
| Chopper ripple at VOUT, 3-sigma OTA offset | five corners | 0.035 | 0.089 | 0.212 | mV | chopmean |
| The same, 3 sigma with the sign of the phase split | 10 samples, tt | | | 0.15 | mV | chopmean, samples |
| Step of VREF once both C2 halves are in, 3-sigma OTA offset | five corners | 0.042 | 0.065 | 0.176 | mV | chopmean |
| VOUT's largest error over whole periods after READY, the same part | five corners | 0.84 | 1.21 | 1.26 | mV | chopmean |
| Half the VOUT split of the static phases (a stopped CLK) | 30 samples, tt | -17.1 | 7.8 sigma | +15.0 | mV | trim27, samples |

The residual sits inside the plan's budget of 30 uV, which is 0.5 mV at VOUT, but the rows
that hold every part within 0.2 mV of its static mean are missed by a part with a 3-sigma
offset at two corners and by single samples (signoff/pending). The DC figures of this
datasheet are the static mean, so a chopped part may sit that far from them.

A part trimmed in one mode must be trimmed again for the other, because the OTA offset that
the chopper removes (about 7.4 mV sigma at VOUT) is part of the continuous trim. CLK must run
while EN is high in chopped mode. A clock stopped after READY freezes the chopper in one phase,
and VOUT then moves by that phase's share of the OTA offset, about half the continuous mode's
untrimmed spread.

Continuous mode (CHOP low) holds the chopper in phase 1. It is a test mode with its own trim
code, characterised at tt:

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Untrimmed VOUT error at code 16 | 27 C, 10 samples | -16.4 | 9.2 sigma | +13.5 | mV | trim27, continuous, samples |
| Codes chosen by the trim | 10 samples | 11 | | 22 | | trim27, continuous, samples |
| VOUT error after its own trim | 27 C, 0.1 and 2 mA, 10 samples | 0.028 | | 0.117 | % | trim27, continuous, samples |

## Output noise

ngspice has no noise analysis of a clocked circuit, so the output noise is an estimate from
.noise of the regulator in its ON state (benches/noise.sp: ldo_analog with its enables tied,
the code at 16, the 500 pF and a noiseless load). The res_high_po resistors make thermal
noise in ngspice (a lone 1.41 by 76 um unit gives the 4kT/R of its 17.8 kOhm), and the MOS
models add flicker noise. The sequencer is idle in the ON state and is not included.

The figures are for one static chopper phase with the slower filter section in, as after READY.
In chopped mode the OTA's flicker noise is moved to the chopper frequency, which ngspice's
.noise cannot show, so the figures are an upper estimate of what the chopped part gives below
the chopper frequency.

| Figure | 0.1 mA | 2 mA | Run |
|---|---|---|---|
| 10 Hz to 100 kHz, tt | 142 uV rms | 141 uV rms | noise, tt |
| 10 Hz to 100 kHz, lowest and highest corner | 134 to 179 uV rms | 134 to 179 uV rms | noise, ss_cold and sf_cold |
| Density at 100 Hz, tt | 4.2 uV/sqrt(Hz) | 4.2 uV/sqrt(Hz) | noise, tt |
| Density at 10 kHz, tt | 0.47 uV/sqrt(Hz) | 0.47 uV/sqrt(Hz) | noise, tt |

The same band at VREF gives 123 uV rms at tt, so most of it is still the reference's. The
slower filter section (4 MOhm and 10 pF, 4 kHz) takes the 10 kHz density from 0.82 to
0.47 uV/sqrt(Hz) against the previous 10.6 kHz section, but the flicker noise of the bandgap
OTA below a few kHz, which reaches VOUT with the same gain of about 16 as its offset, passes
it in a static phase. The aim of 100 uV is missed in that estimate. The figures come from
`signoff sim signoff/livewake_ldo.toml noise --corner tt,ss_hot,ss_cold,ff_cold,sf_cold --at
iload=100u,2m`, run on the revision of the CI run.

## Curves

The curves are drawn by `make plots` (scripts/datasheet_plots.py) from the files that the
benches wrote in the run folders of the CI run, and the noise from the signoff sim above.

![VOUT over temperature](vout_temperature.png)

![Wake](wake.png)

![Load step](load_step.png)

![Loop gain](loop_gain.png)

![PSRR](psrr.png)

![Output noise](noise.png)

## Layout

The bandgap core is drawn (layout/bg_core.tcl) and checked with Magic DRC, KLayout DRC and
netgen LVS. The other analog blocks are schematics. The sequencer is placed and routed by the
stock OpenROAD flow for sky130hd (README, Sequencer flow).

![Bandgap core](bg_core.png)

![Sequencer](ldo_seq_layout.png)
