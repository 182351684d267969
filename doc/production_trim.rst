Production trim and drift
=========================

The production trim is a Tcl procedure, ::trim::production in tcl/trim.tcl. It simulates the
macro in ngspice at 27 C, 1.8 V and 1 mA (1.2 kOhm) for each code that the search asks for,
picks the code and writes one line to the trim log. The search itself is ::trim::search, the
same bisection as benches/trim_search.inc, so the benches and the procedure choose the same
code. A chopped part is measured as the mean of its two static chopper phases, as in the
benches. The drift measurement, ::drift::measure in tcl/drift.tcl, fits an ngspice table of a
value over temperature and reports its slope.

Search
------

The search takes a command prefix that returns VOUT in volts for a code, so the macro's model
can call it with its own measurement:

::

   ::trim::search MEASURE ?-target 1.2? ?-low 0? ?-high 31?

We bisect for the two codes that bracket the target, at most 7 steps, and keep the nearer of
the two. A tie goes to the upper code, as in the bench. VOUT must rise with the code, because
bisection relies on it. The search fails when the codes that it measured do not rise strictly,
when a measurement raises an error, and when it returns anything but a finite number. It
returns a dict:

.. list-table::
   :header-rows: 1

   * - Key
     - Content
   * - code
     - the chosen code
   * - vout
     - VOUT at that code, in volts
   * - error_pct
     - (vout - target)/target in %, sign kept
   * - steps
     - bisection steps
   * - trail
     - every (code, VOUT) pair in the order measured, each code once
   * - low, high, target
     - the bracketing codes and the target

The bench measures the two bracketing codes again after the bisection. The procedure keeps
every VOUT that it has measured instead, which saves a simulation and gives the same code.

Production procedure
--------------------

The deck includes benches/ldo_dc.inc, the DC circuit that trim27, pvt and the model's
transistor decks also use: ldo_analog with a tie cell on the enables, the trim and chopper pins
driven through 1 kOhm, a 500 pF cap_mim_m3_1 and the 1.2 kOhm load. Its parameters are vdd
(the supply and the level of the pins) and chop (1 for the chopped mode, 0 for the
continuous one). The code reaches the pins through benches/trim_apply.inc and the operating
point comes from benches/chop_op.inc, the same pieces that the benches run.

In chopped mode each code is simulated in chopper phase 1 (CH1 high) and in phase 2 (CH2
high), and the search compares the mean VOUT with 1.200 V. In continuous mode the part is held
in phase 1 and gets a code of its own, which the datasheet gives for the test mode. The deck's
other pieces come from options in the form that signoff hands a command bench:

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Content
   * - -header
     - $SIGNOFF_HEADER
     - the corner's model lines and .temp
   * - -netlist
     - $SIGNOFF_NETLIST
     - the subcircuits of the blocks and the tie cell
   * - -analog
     - cells/ldo_analog.spice
     - the analog top level
   * - -ngspice
     - ngspice -b
     - the simulator command, given the deck as its last word
   * - -folder
     - build/trim
     - the run folder for decks, ngspice logs and the trim log
   * - -log
     - FOLDER/trim.log
     - the trim log, appended to
   * - -part
     - macro
     - the name written in the log line
   * - -sweep
     - 0
     - when 1, the chosen code is also run from -40 to 125 C
   * - -mode
     - chopped
     - chopped (mean of the two phases) or continuous (phase 1)

The decks run through tcl/ngspice.tcl, the runner and log parser that the model bench uses as
well:

.. list-table::
   :header-rows: 1

   * - Procedure
     - Content
   * - ::ngspice::prepare FOLDER ?MODE?
     - makes the run folder and its .spiceinit (one thread, and the compatibility mode, hsa
       for the production trim, whose header calls the kit's .lib)
   * - ::ngspice::run FOLDER NAME TEXT ?COMMAND?
     - writes NAME.sp, runs it in the folder and returns the log with stderr after it
   * - ::ngspice::parse NAME TEXT NAMES
     - returns every printed scalar, each name to its values in print order

A code fails when ngspice exits non-zero, prints an error line or a failed measure, falls back
to a transient operating point, prints a value that is garbled or not finite, or leaves out
VOUT or either phase. A trim fails when the chosen code leaves more than 0.5% at 27 C, the
specification's row. When the code is 0 or 31 and VOUT is still on the far side of 1.200 V,
the message says that the part lies beyond the trim range. A failed trim still writes its log
line, with status=fail and the reason. A passed trim in chopped mode logs each phase at the
chosen code (phase1, phase2). The time taken is logged and never judged.

Drift measurement
-----------------

The log form is the table that ngspice's print command makes of a temperature vector and one
or more value vectors, for example from ``print temperatures vout_trim``. The first vector is
the temperature in C and its name must begin with "temp". The value column is named on the
command line, or else it is the second vector. Pages that repeat the header are joined. A
print wider than 80 columns is split by ngspice into tables that repeat only the index (four
vectors beside the index, then the rest). The tables that follow a full one directly are
joined to it by index, so a value may stand on any of them. A table whose first vector is not
a temperature, and that does not continue one, is passed over.

The measurement fails on an empty log, a log with no such table, a row that does not parse,
a row without its closing tab (a cut log), vectors of unequal length, a page that does not
join its table (another row count) and fewer than two distinct temperatures. It never returns
a zero in their place.

With T in kelvin we fit the line value = a T + b and the line through absolute zero
value = s T, both by least squares. The slope a is reported in uV/K, and in ppm/K of the value
that the line gives at 300 K. A PTAT value gives a = s, and a constant one gives a = 0. The
kind is decided in this order:

- constant when abs(a) is at most 10% of abs(s),
- ptat when abs(a - s) is at most 10% of abs(s),
- mixed otherwise.

::drift::expect_ptat checks a result against an expected sign and fails on a PTAT drift of the
other sign and on any kind but ptat. The known case is from "What matching does about
temperature", section "The residue is proportional to itself": a 5% mismatch gives 1.2613 mV
at 300 K, 4.204 uV/K and 3333 ppm/K of itself. tests/drift.test checks it to four significant
figures, with the sign flipped too.

Results
-------

Both runs are on the macro at tt with nominal devices, the bandgap core extracted from its
layout (capacitance only) and the other blocks as schematics. The header loads the kit's tt
section of sky130.lib.spice. They were made with ``make trim_macro`` and ``make drift``,
outside CI, in chopped mode, the default and production mode, on the revision of the README's
results.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Trim log line
     - part=tt_nominal status=pass mode=chopped code=16 vout=1.200062 error_pct=0.0052 phase1=1.200062 phase2=1.200062 steps=5 runs=5 seconds=35.7
     - make trim_macro
   * - VOUT at codes 15, 16, 17, 19 and 23 (mean of the two phases)
     - 1.197345, 1.200062, 1.202804, 1.208358 and 1.219764 V
     - make trim_macro
   * - Code chosen by the pvt bench at tt
     - 16
     - pvt, tt, 1.62 and 1.98 V
   * - VOUT at code 16 from -40 to 125 C
     - 1.196528 V at -40 C, 1.200062 V at 27 C, 1.197357 V at 125 C
     - make drift
   * - Drift of VOUT, least-squares slope
     - -0.64 uV/K, -0.54 ppm/K of 1.19861 V at 300 K
     - make drift
   * - Slope through absolute zero, kind
     - 3708.9 uV/K, constant
     - make drift

The trimmed part now bows symmetrically about 27 C, so its least-squares slope is small and
the fit through absolute zero calls it a constant, not a PTAT drift. Before the divider was
centred the same runs gave +26.65 uV/K. The nominal part's two static phases agree, so both
phases read the same VOUT. Each code is one ngspice run of about 7 s, most of it spent reading
the kit's .lib and in the two operating points of the chopped part. A trim of five codes logs
about 36 s (27 s in continuous mode on the previous release).
