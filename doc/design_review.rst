Design review table
===================

This table tracks the findings 0 to 10 of the design review of the booster
plan, the cases of its second and third reviews, the findings 21 to 27
of its fourth review and the findings 31, 33, 34 and 36 of its fifth. For each finding you can see how the design fails
without the fix, how serious the failure is, what the plan changed, and
which test or run must show that the fix works. The design and its numbers
are set out in the booster architecture. Every number in the findings table
is the plan's, taken from the design review of the booster plan or the
booster architecture. The figures that runs of this project have made are
in the hand models guide and the rival-pump study, each with the run that
made it.

What exists now
---------------

This part of the work builds the pump's own cells. The native diode is drawn
as ``nfet_05v0_nvt`` and as ``nfet_03v3_nvt``, each with eight fingers of
25 um, at 0.9 um and 0.5 um of length. Every transistor in the SPICE views
carries ad, as, pd and ps taken from the drawn geometry. The MIM array has
eight units of 24.85 um, 10 pF at tt. The tap ring and the eight-stage
Dickson pump with its guard ring complete the part.

The primitives of the clock chain exist too. The inverter of
``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` brings both bodies out, and it is
drawn alone, at a second size, and in the isolated p-well of a deep n-well
ring. A two-input NOR of the same devices, with both bodies out, is drawn
for the non-overlap generator. The tap ring has its n+ kind, and the
``res_xhigh_po`` body-bias resistor feeds the isolated p-well. Every cell
has a LEF view.

The checks that run on these cells are the kit's DRC in KLayout and Magic,
LVS in netgen, parasitic extraction, the LEF check, the read-back of each
cell's views (``make check-views``), the lone rings' check that stands in
for their LVS (``make check-rings``), the nitride cut check of three kit
rules that sign-off's DRC does not see (``make check-nitride``) and the
guard ring layout check (``make check-guard``).

The hand models exist too. The photovoltaic cell is fitted to the published
one, the native diodes are characterised at the nine locked corners, and
the Dickson model predicts the pump from the diode table. Each is held to a
second simulation. The rival-pump study has run both pumps with ideal
clocks at the nine corners. The inverter is characterised at the same corners,
and the body-bias leakage run sizes the p-well's feed. Every ngspice run
that pegpump starts puts back the body-bias resistor's temperature
coefficients, which ngspice drops.

The clock chain exists too. The ring oscillator, the non-overlap generator,
the clock buffer and the chain's own body-bias feed are each signed off in
DRC, LVS, extraction and LEF. The ring's loop closes through the non-overlap
generator's latch. The clock chain guide (section Sizing) gives the chain's
schematic runs with the pump at the fifteen project corners, and the ring
model predicts their clock from the inverter table.

The booster is laid out whole, and its steady and start-up benches run in
CI on the project's own extraction of it, Magic's netlist with each group
of parallel fingers merged. The clock chain guide, section Benches on the
extracted booster, gives their figures at every corner.

Parts of the work
-----------------

Most tests in the table belong to a later part of the work. The table names
that part, and the part's own test replaces the note once it is built and
passes.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Contents
   * - hand models
     - the pv_cell and Dickson models, the native diode table and the
       rival-pump study, which are built
   * - primitives
     - the inverter, the dnw ring, the body-bias resistor, the LEF views
       and the body-bias leakage run, which are built
   * - review repairs
     - the body-bias resistor's temperature coefficients and its new size,
       the third review's cases in this table, and the places of the tests'
       inputs and the layout checks, which are built
   * - Dickson model at every corner
     - the Dickson model away from tt with the clock's swing, edges and dead
       time as inputs, the sf and fs corners, and the clock floor at each
       corner, which are built
   * - clock chain
     - the oscillator, the non-overlap generator and the clock buffers,
       sized at every corner, and the hand model of the ring's frequency,
       which are built
   * - third clock drive
     - the native ring, restoring stage and buffers studied on the
       schematic, which are built, and their layout, which is not
   * - the booster
     - the booster layout and the timed start-up
   * - benches
     - the steady, start-up, oscillator-start and Monte Carlo benches and
       the planted faults native_to_lvt and mis_size

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 0 The 3.3 V native device does not rectify
     - A pump of ``nfet_03v3_nvt`` diodes conducts almost as well backwards
       as forwards, so its output stays near VIN at every corner the plan ran.
     - high
     - The pump uses ``nfet_05v0_nvt`` diodes. The ``nfet_03v3_nvt`` diode
       is built as a primitive for the rival pump.
     - The rival-pump study (``make study``) runs both pumps with ideal
       0.3 V clocks at the nine corners. The ``nfet_03v3_nvt`` pump holds
       VOUT within 5 mV of VIN at every corner at 500 kHz and at 1.7 MHz,
       while the ``nfet_05v0_nvt`` pump gives 1.106 V at tt and 500 kHz
       (the rival-pump study report).
   * - 1 The buffers cannot follow the bare ring
     - Buffer stages turn back before they reach the rails, so the clock
       swing at the pump collapses.
     - high
     - The ring is loaded or sized to run slower than the buffers can
       follow, and the buffers get forward body bias. The plan's limit is a
       clock swing of at least 95% of VIN at the stage capacitors.
     - The ring's loop closes through the non-overlap generator's latch, so
       the ring waits for the latch. The clock chain's
       schematic sizing (clock chain guide, section Sizing) gives a swing of
       73.8% to 92.0% of VIN at the eight corners with a clock, under the
       limit at each. The steady bench prints the clock swing on the
       extracted booster. It belongs to the benches and is not built yet.
   * - 2 Droop and junction capacitance use up the typical margin
     - Droop of the final buffer stage and diode junction capacitance on the
       pump nodes together pull VOUT at tt below its limit.
     - high
     - The final stage is sized for at most 2 mV of droop with forward bias
       rather than width. Every SPICE view carries junction areas, and the
       hand model includes droop and node capacitance.
     - The junction-area part is in place now. Every SPICE view of this
       part carries ad, as, pd and ps from the drawn geometry. The clock
       chain's schematic sizing gives a droop of 13.7 mV to 58.8 mV at the
       corners with a clock, 24.5 mV at tt, over the 2 mV limit at each,
       with the final stage held back by the supply current at ff and 80 C
       (clock chain guide, section Sizing). The extracted tt steady run
       belongs to the booster, which is not built yet.
   * - 3 The ss corner at 27 C misses
     - The unbiased ring at ss and 27 C is too slow for VOUT and for
       start-up, and the plan's first runs skipped that corner.
     - high
     - Forward body bias of the ring, the non-overlap generator and the
       buffers is the baseline, and the plan's runs cover all nine locked
       corners.
     - The steady and start-up benches at ss belong to the benches and are
       not built yet.
   * - 4 The settling rule reads high
     - A run preset above its final value stops on a slow drift, so a design
       that settles below the limit reads as a pass.
     - high
     - Every pump node is preset, three equal windows are averaged and
       extrapolated, and the run ends when the extrapolated value moves less
       than 1 mV.
     - At tt, runs preset 50 mV above and 50 mV below must agree within
       2 mV, and a known exponential that settles below the limit must read
       below it. Both belong to the benches and are not built yet.
   * - 5 Planted faults need a passing target
     - A fault aimed at a row that already fails on the clean design can
       never count as caught.
     - high
     - The locked specification adds the rows vout_2meg_tt and
       startup_1v_tt, and both faults target vout_2meg_tt.
     - ``signoff run`` on the clean tree must report native_to_lvt and
       mis_size caught while the cold rows are still pending. The faults
       belong to the benches and are not built yet.
   * - 6 The cross-check lacks a second load and an independent clock
     - With one load the fit has a single point, and a model that takes its
       clock from the bench follows a halved clock unnoticed.
     - medium
     - A measurement row gives VOUT at 500 kOhm at tt. The model predicts
       the clock from a hand model of the ring and holds the bench's
       ``f_clk_hz`` to it within a factor of 1.5, which case 18 of the
       third review narrows to 1.3.
     - The cross-check tests show that a missing load fails and a halved
       clock is flagged. The Dickson model exists, and its own test flags a
       halved clock against the second simulation of the pump. The
       cross-check needs the hand model of the ring from the clock chain and
       the 500 kOhm row of the benches, and neither is built yet.
   * - 7 One diode drop hides a lost stage
     - The diode drop changes along the chain, so a single drop for all
       stages errs by more than a lost stage moves the output.
     - medium
     - The Dickson model takes each diode's drop at its own cathode voltage
       from the diode's characterisation.
     - The Dickson model takes each diode's end drop from the native diode
       table at its own cathode voltage. At tt into 2 MOhm its drops run
       from -8 mV at the input diode to 128 mV at the output diode
       (``tests/test_dickson.py``). The model's test flags a pump with one
       stage fewer against the second simulation. The cross-check test with
       one stage removed waits for the cross-check.
   * - 8 Fast corners overrun the CI time
     - Full-length extracted transients at the fast, hot corners take far
       longer than CI allows.
     - high
     - Start-up runs end 20 cycles after VOUT passes 1.0 V, steady runs
       start near their final value, and each fault names one row at tt.
     - The first extracted start-up at ff and 80 C is timed, and CI must end
       within 60 minutes on two cores. The timed start-up belongs to the
       booster and is not built yet.
   * - 9 Width for the final stage costs the supply
     - Buffers sized by width draw nearly all of the photovoltaic cell's current at ff
       and 80 C, which the benches' ideal source hides.
     - medium
     - The current comes from forward bias, which the resistor feed weakens
       when hot, not from width.
     - The clock chain's schematic sizing gives 83.9 uA from VIN at ff and
       80 C, the most of any corner, with a final stage of 1,024 um of nFET
       and a feed sized for the chain's own nFET width (clock chain guide,
       section Sizing). The steady bench prints the supply current, and the
       datasheet shows it at ff and 80 C. The bench belongs to the benches
       and is not built yet.
   * - 10 Body-bias leakage needs junction areas
     - With the kit's zero default junction areas, the biased p-well's
       leakage is missing from the runs.
     - medium
     - The p-well is fed through a ``res_xhigh_po`` resistor so that the bias
       limits itself when hot, and deep n-well sits at VIN. Junction areas
       are in every generated SPICE view.
     - The leakage run (``make leakage``, which writes the body-bias leakage
       report) stands in for the booster, which is not built yet. It runs
       ``inverter_isolated`` with its drawn junction areas at ff, 80 C and low
       passives, with VIN at 0.5 V, as a block of 1,000 um of nFET on one
       p-well, and sizes the feed that keeps the p-well current below
       100 nA. The catalogue's ``body_bias`` holds the 25 segments it asks
       for, with the resistor's temperature coefficients put back (case 20
       of the third review). The primitives guide (section Body-bias
       resistor) gives the run's figures, and the p-well voltage at VIN
       0.30 V at every corner. ``tests/test_body_leakage.py`` reruns the case
       and holds it to those figures. The p-well current printed by the
       steady bench belongs to the benches and is not built yet.

Cases from the second review of the plan
----------------------------------------

A second review read the plan and the specification and simulated
nothing. Each of its four cases holds for the plan as written. The rule
that each case adds is written into its part's row of the pending list, so
you find it where the part will be built, and the last column says where
the case stands now.

.. list-table::
   :header-rows: 1
   :widths: 18 34 28 20

   * - Case
     - Failing case
     - Rule added
     - Where it stands
   * - Supply current without a limit
     - The benches feed VIN from a stiff source, so a booster that runs
       fast when hot draws more than the photovoltaic cell gives at 0.30 V
       and still passes every row.
     - A project check fails when the steady bench's supply current passes
       100 uA at VIN 0.30 V at any corner.
     - the steady bench, in the benches
   * - No skewed process corner
     - Slow nFETs with fast pFETs stretch the buffers' falling edges far
       more than the ring's period, so the clock swing can fall short while
       all nine corners pass.
     - The kit's sf and fs corners at -20, 27 and 80 C join the project's
       steady and start-up runs under the same limits.
     - The clock chain's schematic sizing runs all six and gives no clock
       at the stage capacitors at any of them, a listed miss (clock chain
       guide, section Sizing). The steady and start-up runs there belong to
       the benches.
   * - Buffer ratio of four at ss and 27 C
     - By the plan's own delay figures, a buffer stage that drives four
       times its gate cannot reach the rail within the biased ring's
       half period at ss and 27 C.
     - Each buffer stage is about twice the last, with stages added to keep
       the final size and polarity.
     - The case holds. With four stages, each four times the last, the
       schematic gives no clock at the stage capacitors at ss and at tt, and
       the clock buffer has eight stages, each twice the last (clock chain
       guide, section Sizing).
   * - No stated maximum of VOUT
     - Every VOUT row has only a minimum, so a load on the rail sees far
       more than 1 V at VIN 0.50 V without any row failing.
     - Unloaded VOUT at VIN 0.50 V is measured over the corners, and the
       datasheet's port table states it as the voltage that every load must
       withstand.
     - the datasheet, after the benches

Cases from the third review of the plan
---------------------------------------

A third review read the plan's per-corner clock figures, the body-bias
resistor's temperature correction and the cross-check at every corner
against the specification, with no simulation, and a measurement at the
same review gave case 20. The part that covers each case is named, and a
case whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 16 30 26 28

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 15 One clock floor for every hot corner
     - The hot corners need very different clocks for VOUT at a swing of
       95%, so a single floor set for ss_hot drives ff_hot to a clock that
       passes the supply-current row.
     - The clock chain is sized against a floor at each corner, from a study
       of VOUT and start-up against the clock at the swing that the buffers
       deliver.
     - The hand models guide (section Dickson pump, Clock floor) gives the
       floor at each of the fifteen project corners from ngspice start-up
       runs, made by ``make clock-floor``. The clock chain guide (section
       Sizing) sets the clock at each corner beside its floor. The clock
       meets the floor at tt, tt_hot, ss_hot, ff and ff_hot, misses it at ss
       and ff_cold, and gives no clock at the six skewed corners, each a
       listed miss with what limits it there.
   * - 16 No clock target at ss and 27 C
     - With a taper of four the clock at ss is too slow for the output to
       reach 1.0 V within 2 ms, even at full swing.
     - The same per-corner floor includes start-up, at ss, sf and fs at
       27 C as well.
     - The floor at ss, sf and fs at 27 C is in the same table. The clock
       chain's schematic sizing gives 467 kHz at ss, under its floor of
       794 kHz, and no clock at sf or fs (clock chain guide, section
       Sizing). The start-up row in CI belongs to the benches and is not
       built yet.
   * - 17 Cross-check tolerances set on ideal clocks
     - Slow edges and a swing of 95% cost more than the model's agreement
       with ideal clocks, and the booster's clock lies outside the range the
       model was held to.
     - The model takes the bench's frequency, swing, edge time and dead
       time, and each corner's tolerance comes from a schematic booster run
       at that corner's clock.
     - The model takes the clocks' swing, edge time and dead time. At tt and
       500 kHz with edges of 15% of the period and a swing of 95% of VIN it
       lies 8 mV from ngspice, within that point's 25 mV, and the model's
       table runs from ss_cold at 200 kHz to ff_hot at 5 MHz (hand models
       guide, section Dickson pump). Tolerances from a schematic booster run
       at each corner's clock come with the clock chain and the cross-check,
       and are not built yet.
   * - 18 A clock window of 1.5 passes a halved clock
     - A ring model that reads 0.7 of the true clock leaves both the clean
       bench and a halved clock inside a window of 1.5.
     - The ring model holds ``f_clk_hz`` within a factor of 1.3 at every
       judged corner, and the Dickson model uses the measured clock.
     - The ring model (hand models guide, section Ring model) lies within
       1.3 of the chain's schematic clock at the eight corners with a clock,
       from 0.849 at ff_cold to 1.137 at ss, and a test holds a halved clock
       outside the window at each of them (``tests/test_clock_sizing.py``).
       The other seven corners give no clock to judge.
   * - 19 Hot presets outside the settling test
     - The model reads high at the hot corners, and at ff_hot the output
       settles so slowly that a run preset high can still read high when
       the window cap is reached.
     - The settling test is repeated at ff_hot with presets at the model's
       largest miss above and below, and the hot corners are preset from
       below.
     - The settling test at ff_hot comes with the steady bench, in the
       benches. Not built yet.
   * - 20 The resistor's temperature coefficient is lost
     - ngspice gives ``res_xhigh_po`` the same value at every temperature,
       so the leakage run took the body-bias feed at ff and 80 C as larger
       than it is and sized it too small.
     - Every ngspice run that pegpump starts puts the kit's coefficients
       back, and ``body_bias`` was re-sized from the corrected leakage run,
       from 22 to 25 segments. The kit's first-order coefficient is
       -2.47e-3 at the typical sheet resistance, not the plan's -1.47e-3,
       because the card adds a term in the sheet resistance.
     - ``tests/test_resistor_temperature.py`` holds a simulated segment to
       a hand calculation from the kit's card at -20 C and 80 C within
       0.1%, a tolerance that a coefficient of the wrong sign falls well
       outside, and checks that the card still reads as the project
       assumes. The leakage run (``make leakage``) and
       ``tests/test_body_leakage.py`` size and hold the resistor with the
       correction in place. Runs that signoff makes don't get the
       correction yet, as the primitives guide (section Body-bias resistor)
       explains.

Findings from the fourth review of the plan
-------------------------------------------

The fourth review read the plan's routes for a second clock drive against
the specification, with no simulation, and added a finding from the
ring-loop bench and one from a timed run (design review of the booster
plan, section Fourth review). Each row names the test or run that covers
the finding, and says so where it covers the finding only in part.

.. list-table::
   :header-rows: 1
   :widths: 16 30 26 28

   * - Finding
     - Failing case
     - Fix
     - Test or run
   * - 21 A rail from a pump node can't feed the final stages
     - In route C the final stages push the rail's current back up through
       the pump's first stages, so a rail from a pump node sinks below VIN
       at every node. In route B a rail from node 1 at 0.45 V costs VOUT
       60 to 100 mV, against a margin of about 50 mV at tt.
     - Route C's rail comes from a doubler whose flying capacitors are
       driven from VIN, and route B takes a pump node only where the hand
       model puts the loss inside the tt margin.
     - The hand checks of routes A and B (``make routes``) give route B's
       loss from each pump node and take the deepest node inside the tt
       margin. ``tests/test_routes.py`` holds the loss to a hand
       calculation and refuses a rail that would feed the final stage.
       Route C's doubler is built in ``pegpump.studies.route_c``, and
       ``make clock-drive`` runs it with the rest of the route (the boosted
       clock guide).
   * - 22 A small doubler starves at ss_cold
     - Every coulomb of the rail passes the doubler's drivers, which run
       from VIN. At ss_cold drivers of the present final stage's size give
       0.51 uA against the 4 uA that the rail needs.
     - The doubler is sized by hand at ss_cold first, its area and ff_hot
       load are counted, and the rail run is repeated with it in place of
       the ideal rail.
     - The boosted clock guide (section Hand sizing) sizes each doubler by
       hand at ss_cold from the switch bench
       (``benches/route_c_switches.sp``). ``make clock-drive`` runs each
       attempt with its doubler at ss_cold and ff_hot.
   * - 23 A temperature lever widens route A's spread
     - To hold ff_hot within 100 uA with a doubled final stage and ss_hot
       at its floor, the clock at ff_hot may be at most 3.3 times that at
       ss_hot. The chain gives 4.3, and a feed that drops further when hot
       pushes the ratio toward 5.6, because forward bias lifts ss more than
       ff at 80 C.
     - Route A needs a lever on process, shown on the ring model at
       ss_hot, ff_hot and ss before it is built.
     - The hand checks of routes A and B (``make routes``) give route A's
       ratio at 80 C and its ss clock on the ring model for each lever the
       model can express. ``tests/test_routes.py`` holds the judgement of
       each lever and the choice among them.
   * - 24 The supply limit held only in steady state
     - While the output charges at ff_hot, start-up adds 22 to 30 uA to a
       steady 99 uA from VIN, and the fitted cell gives 101.9 uA at
       0.30 V.
     - The VIN current is held to 100 uA during start-up too, as the
       largest mean over any 20 clock cycles up to the 1.0 V crossing, with
       1% of margin for signoff's hot-corner resistor.
     - This finding is only partly covered. Every start-up run prints
       its VIN current as ``iin_peak_ua`` (``pegpump.models.startup_figures``),
       and ``tests/test_startup_figures.py`` and
       ``tests/test_clock_drive.py`` hold it with a window just past
       100 uA, unequal windows in both orders, and missing and garbled
       waveforms. The project row on the start-up VIN current is not
       written yet. It comes once CI can afford the start-up runs, and
       until then no row covers the finding.
   * - 25 Attempts counted where they can't aim
     - Routes A and B keep the final stage on VIN, which at ss_cold sources
       far less than the pump needs, so the cold corners could stand unmet
       after one aimed attempt, or none.
     - An attempt counts at a corner only where its hand analysis aims
       there, and tt_cold and ss_cold get three attempts of their own.
     - The boosted clock guide gives the three attempts at tt_cold and
       ss_cold in a table.
   * - 26 The boosted clock still starts from a slow ring at ss_cold
     - A rail raises only the stage capacitors' swing. At ss_cold the chain
       from VIN gives at most about 50 kHz, and on so slow a clock VOUT
       can't reach 1.0 V into 2 MOhm however large the swing.
     - Route C moves the ring and the latch onto the rail once it is up,
       and its start-up runs from VIN at the slow clock until the rail has
       risen.
     - The start-up runs of ``make clock-drive`` at ss_cold give the clock
       and the rail before and after the rail has risen (boosted clock
       guide, section Start-up at ss_cold).
   * - 27 A start-up run costs an hour or two of CPU
     - The first chain with the pump on the schematic takes about 3 s of
       CPU for each simulated microsecond at tt, so a 2 ms start-up takes
       one and a half to two hours. CI on two cores has about 70
       core-minutes for every bench at every corner.
     - The CPU time of a start-up run is a design figure with a target of
       about 5 core-minutes.
     - Every start-up run prints its CPU time as ``cpu_s`` and
       ``cpu_per_us`` (``pegpump.models.startup_figures``), and the boosted
       clock guide gives each attempt's CPU time and transistor count. The
       target is not met yet. See the boosted clock guide for the figures.

Findings from the fifth review of the plan
------------------------------------------

The fifth review read the third clock drive and the new budget for
simulation against the specification, with no simulation, and added
findings from the lead's runs (design review of the booster plan, section
Fifth review). This table holds the four findings that the benches of the
booster cover, and two of the project's own. The others belong to the third clock drive. The clock chain
guide, section Benches on the extracted booster, gives the figures of every
run named here.

.. list-table::
   :header-rows: 1
   :widths: 16 30 26 28

   * - Finding
     - Failing case
     - Fix
     - Test or run
   * - 31 Fifteen start-up runs at 5 core-minutes overrun the benches'
       70 core-minutes
     - With steady runs at fifteen corners, 40 mismatch samples and the
       oscillator-start search on top, 75 core-minutes of start-up alone
       can't fit, and the 5-minute projection was measured at a step at
       which the ff_hot period still moves.
     - The target is about 2 core-minutes a start-up run at a step that
       passes the halving check, and the skewed corners' start-up runs
       outside CI until it fits.
     - CI runs ``startup`` at the nine locked corners and ``steady`` at all
       fifteen, and ``make startup-skewed`` runs the skewed start-up
       outside CI. The clock chain guide gives each start-up run's CPU
       time and the CI time with its two-core figure. The target of about
       2 core-minutes is not met at every corner.
   * - 33 The merged netlist was held to Magic's at tt only
     - At ff_hot the same comparison moved the clock by 3% and VOUT by
       7.7 mV, which the first chain's second oscillation mode explains
       but the plan's tolerances don't allow.
     - The comparison is made at ff_hot too, with a miss listed while the
       chain has two modes.
     - ``make netlist-check`` runs the first 100 us of ``startup`` on
       Magic's netlist and on the merged one at tt and ff_hot.
       ``tests/test_merge.py`` holds a merged group's DC current to its
       fingers' within 1e-4 at tt, ss_cold and ff_hot.
   * - 34 A planted fault can miss the project's own extraction
     - With the booster's ``extracted`` key set, a fault that changes a
       cell would be simulated on the clean booster's merged netlist.
     - Each such fault's build reruns the extraction and the merge.
     - The three planted faults change cells of the booster, and each
       builds with ``make fault-views``, which extracts and merges the
       booster again or leaves no merged netlist where the faulted layout
       no longer extracts. ``signoff run`` reports the three caught.
   * - 36 The pump bench's step loses charge at the hot floors
     - In a settled run with ideal clocks the mean VIN current must equal
       VOUT over the load, but at a hundredth of the period it falls
       19% to 27% short at the hot floors.
     - A pump bench prints its charge balance, and every bench's step
       passes a halving check.
     - ``pegpump.models.pump_bench`` gives the balance of every settled
       run with a load, and ``tests/test_pump_bench.py`` holds it to hand
       calculations. ``make pump-step-check`` and ``make step-check`` halve
       the step of the pump bench and of both booster benches at tt and
       ff_hot. Both miss at ff_hot, as the clock chain guide sets out.
   * - Yield judged on one draw of 40
     - At tt the first chain gave 174 of 200 samples at 1.0 V.
     - NORs of eight pFET stacks widen CLK1.
     - ``make mc200`` runs 200 samples and prints the yield's interval.
   * - Phases called never high together
     - At VIN 0.30 V both phases stand above VIN / 2 at tt_hot, ff and
       ff_hot.
     - The clock chain guide states where they overlap.
     - Scratch runs of the extracted booster, not kept.

Findings of the fifth review for the third clock drive
------------------------------------------------------

This table holds the five findings of the fifth review that the study of
the third clock drive covers. The native clock guide gives the figures of
every run named here. The drive's layout, and with it the runs in CI that
the findings ask for, belong to the layout issue.

.. list-table::
   :header-rows: 1
   :widths: 16 30 26 28

   * - Finding
     - Failing case
     - Fix
     - Test or run
   * - 28 tt_cold has no floor of its own in the third design
     - With ideal clocks of full swing at 1 MHz the pump stands at 0.985 V
       after 2 ms, and a native ring sized to ff_hot gives about 1.45 MHz
       at tt_cold, where VOUT never crosses 1.0 V within 2 ms.
     - Each corner's floor is measured at the design's own swing and edges
       with the start-up row included.
     - ``make clock-floor-targets`` gives every corner's floor at the
       target shape, 1.26 MHz at tt_cold at 99% swing. ``make
       native-clock`` measures every corner's floor at the chosen drive's
       own shape and runs its start-up at tt_cold.
       ``tests/test_native_clock.py`` covers the shapes' round trip and
       their limits. The start-up at tt_cold in CI waits for the layout.
   * - 29 signoff simulates a timing resistor at its 27 C value
     - A resistor that sets half of the ring's period reads about 9% slow
       at ff_hot and 7% fast at tt_cold under signoff.
     - The ring's loads are native devices, so no resistor sets the
       period.
     - ``tests/test_native_clock.py`` holds every drive's netlist to
       ``nfet_05v0_nvt``, ``nfet_03v3_nvt`` and ``cap_mim_m3_1`` alone, so
       that there is no clock to correct.
   * - 30 fs_cold is weaker than ss_cold for native devices
     - An attempt sized at ss_cold alone would not count at fs_cold.
     - fs_cold stands beside ss_cold in the exemption from the swing and
       edge targets, in the hand sizing and in the attempts.
     - ``pegpump.studies.native_clock`` excepts both, sizes the output
       stage by hand at fs_cold, tt_cold and ss, and runs every attempt at
       both.
   * - 32 A gain above 2 at the trip point does not make a three-stage ring
       start
     - The native-load inverter has 2.11 at ff_hot, yet its three-stage
       ring does not start there.
     - The hand check is the loaded loop gain above 1 with margin where
       its phase reaches -180 degrees, at ff_hot and fs, confirmed by a
       run from rest.
     - ``make native-clock`` sets each ring form's loaded loop gain beside
       its run from rest at every corner, and ``tests/test_native_clock.py``
       holds form 1's AC loop gain to its hand model at tt.
   * - 35 The first chain oscillates in two modes at ff_hot
     - It starts at about twice its clock and falls into its normal mode
       after 8 us to 72 us.
     - A signed-off clock oscillates in one mode, shown by its period over
       the first cycles against its settled period.
     - ``make native-clock`` gives the clock over the first 20 periods of
       every start-up run against the settled clock, and every ring form's
       from rest. ``tests/test_native_clock.py`` holds the measure to a
       clock that starts at twice its rate.
