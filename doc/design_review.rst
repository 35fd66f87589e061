Design review
=============

Before any design work, the architecture plan was given with the requirements
alone to reviewers who had no part in it. They worked concrete cases through
it, several of them in ngspice with the kit's models, and the plan was
corrected for every case they could show (R1 to R8). A second set of cases
(S1 to S5) came later from reading the plan and the specification, with
nothing simulated. A third set (T1 to T5) came from short schematic runs on
the revised plan, a fourth (U1 to U7) from measuring the first drawn
slices and from runs of the comparison and array cases on them, and a fifth
(V1 to V4) from timing the 8T slices after other ways into their states,
at a cold corner and after short holds, and from a carry chain in OpenSTA. The table gives each failing case, its severity, the fix or
the reason for none, and what covers it. Where the covering part is not built
yet, it names the issue that will build it and the row in ``signoff/pending``
where the item waits. Later changes to the architecture go through the same
kind of review and are added here.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - In the proposed 8T XOR slice at tt, state (0,0,1) entered from
       (0,1,1) leaves the carry mux select at 0.35 V and the bare CO node at
       0.70 V after 5 ns and 0.65 V after 15 ns. The restoring inverter reads
       this as 1 where CO should be 0. At ss the node sits between 0.61 V and
       0.80 V. The XNOR slice reaches only 0.48 V in (1,1,0), where CO should
       be 1. Pass widths from 0.3 um to 4 um do not help, and a DC operating
       point does not show the fault.
     - high
     - The 24-transition bench enters each state from all three neighbours
       and holds it for 6 ns. It runs on the schematic before layout and again
       on the extracted slice. Each topology is built as published and sized
       for the best margin. A state that still fails keeps the slice's logic,
       Liberty and arc items pending with the measured levels, and the
       datasheet reports it. ``ovchar`` marks a transition whose output never
       crosses 50% as failed instead of pairing it with a later edge.
     - The truth bench at tt and ss, which walks all 56 ordered pairs (see
       S2). signoff runs it on the extracted ``ov_fa_mirror_1``,
       ``ov_fa_xor8_1`` and ``ov_fa_xnor8_1`` (rows ``truth_*_failed_steps``)
       and on the published 8T cores as stretch rows (``published_xor8``,
       ``published_xnor8``, ``doc/published_8t.md``). Resized, both published
       cores pass all 56 steps, the XOR core with its carry node 54 mV from
       the switching point at ss. Pending row ``plan:bench:truth`` for the
       three slices not drawn yet. ``ovchar liberty`` refuses an output that
       never crosses 50% before the next input edge and writes no Liberty
       (``tests/test_ovchar.py``).
   * - R2
     - Energy and leakage were counted from VDD alone. In the 8T XOR slice at
       tt, the operating point in state (1,0,0) draws 176 uA from input A and
       23 nA from VDD. In one transition CI puts 2.95 fC (3.5 fJ) into the bare
       CO node, against 4.8 fC for the 4 fF load. The mirror slice and the kit
       reference take all their current from VDD, which biased the ranking
       toward the pass-transistor slices. Ideal input ramps also hid 9 ps of side-state
       dependence in the input edge.
     - high
     - The inputs of every slice and of the kit reference are driven through
       extracted ``sg13g2_buf_1`` cells on a separate, measured supply VDDI.
       Energy and static power are summed over VDD and VDDI, and the VDDI
       share is shown apart. Delays were to start at the slice's input pins,
       which S4 revises.
     - The comparison bench and the energy cross-check at a pass-device
       point, both in the characterisation issue. Pending rows
       ``plan:bench:comparison`` and ``plan:crosscheck:*``.
   * - R3
     - Leakage and core levels were read from the transient. A pass NMOS
       driving a restoring inverter at ss gives 0.58 V and 0.93 uA 1 ns after
       the edge, 0.70 V and 0.16 uA at 10 ns, and 1.02 V and 0.25 nA at the
       operating point. The planned cross-check against an operating point
       would fail on every pass-transistor slice, and Liberty leakage taken
       from transients misses the factor of 1.35 that the arcs check allows.
     - high
     - Static power and Liberty leakage come from the operating point of each
       state over all sources. Core levels are read 6 ns after each
       transition, worst over the predecessors, and are checked against a
       second transient that enters the same states by another walk.
     - Liberty leakage is covered now: ``ovchar liberty`` takes each input
       state's leakage from one operating point over all sources, and
       signoff's arcs check holds three states of every drawn cell within
       1.35 at tt and ss. Static power and core levels come with the
       comparison bench and its second-walk test. Pending rows
       ``plan:bench:comparison`` and ``plan:crosscheck:*``.
   * - R4
     - With the supply step 200 ps before the carry launch, eight kit
       inverters at ss give 329.397 ps, which equals the delay at a steady
       1.08 V. The cross-check therefore compared a number with itself.
     - medium
     - The step lands while the carry is between bits 2 and 5. The cross-check
       weights the per-bit delays at steady 1.20 V and 1.08 V by the time each
       bit spends at each supply.
     - The array bench at tt, ss and ff in ``signoff/arrays.toml``, in the
       arrays issue. Pending rows ``plan:arrays`` and ``plan:crosscheck:*``.
   * - R5
     - The planned CI steps came to 53 of the 60 minutes on 8 cores before
       installs, tests and faults, and to about 98 minutes on 2 cores. Liberty
       alone needed 10,584 transients, which take at least 15 minutes on 8
       cores.
     - medium
     - Seven copies of a cell with seven loads share one transient in which
       the input rises and then falls, so a slice needs 126 transients a
       corner. Every CI step prints its time. The 8-core limit is set by S5.
     - The step timings printed by ``.ci/run``, with the CPU and wall time
       of each Liberty corner that ``ovchar`` prints. The measured times,
       including 13 to 14 CPU-minutes for the Liberty of four logic cells at
       two corners, are recorded in ``doc/architecture_notes.md``.
   * - R6
     - ``make`` rewrote ``lef/``, ``lib/`` and ``verilog/`` before
       ``signoff run``. A ``[[rebuilt]]`` entry then compared a file with
       itself or with a folder that nothing wrote, and a stale committed view
       could not be caught.
     - high
     - The build writes only under ``build/``, and only ``make views``
       refreshes the committed folders. Each ``[[rebuilt]]`` entry pairs a
       committed view with its fresh copy in ``build/``.
     - Covered now. ``make views`` copies ``build/lef``, ``build/lib`` and
       ``build/verilog`` into ``lef/``, ``lib/`` and ``verilog/``, and the
       ``[[rebuilt]]`` entries in ``signoff/ovadder.toml`` compare each with
       its fresh copy.
   * - R7
     - In the earlier 8T slice, going from (1,0,1) to (0,0,1) turns off both
       carry NMOS, and CO floats at its old 1. The arcs A to CO falling when
       !B&CI and B to CO falling when !A&CI never occur. The liberty and arcs
       checks therefore cannot pass.
     - medium
     - Superseded by S1: the published wired-OR core is kept as a
       schematic-only deck, and the library cell adds the fewest devices that
       make every state work.
     - The 24-transition bench on ``ov_fa_wor8_1``, in the issue for the
       remaining topologies. Same pending rows as R1.
   * - R8
     - A bit pitch of 11.52 um is 27.43 tracks of the platform's 0.42 um
       Metal2 grid, so six of the eight bits have their operand pins off the
       router's tracks.
     - medium
     - The bit pitch is 10.08 um, which is 21 tracks of 0.48 um and 24 tracks
       of 0.42 um. Operand pins sit at multiples of 0.42 um from the slice
       origin.
     - Covered now by ``tests/test_template.py``. It checks both track counts
       and the pin positions, and that an array placed at any multiple of
       3.36 um keeps every bit's pins on the router's tracks. A pitch of
       11.52 um fails the same test.
   * - S1
     - No release is allowed while ``signoff/pending`` holds a row, and the
       failing cores are kept unaltered. In ``ov_fa_wor8_1`` nothing drives
       CO low from (1,0,1) to (0,0,1), and in ``ov_fa_xor8_1`` CO stays at
       0.70 V in (0,0,1) after (0,1,1) whatever the sizing. Their pending rows
       are therefore permanent, and the library cannot be released after all
       seven work steps.
     - medium
     - Closed. The published core stays unaltered, resized only, as a
       schematic-only deck in ``benches/published/`` whose truth-bench result
       is a finding of the study and gates nothing. The library cell starts
       from the same core, tries sizing first and then adds the fewest devices
       that pass all 56 steps at tt and ss with every bare core node at least
       0.1 x VDD from its restoring inverter's switching point. Sizing alone
       passes the steps but not the margin. ``ov_fa_xor8_1`` adds four devices
       (an HB inverter and two devices that complete the mux to transmission
       gates) and ``ov_fa_xnor8_1`` one (an always-on pull-up of H). The CDL
       lists each with its reason, and ``doc/xor8_slice.md`` and
       ``doc/xnor8_slice.md`` give the smaller fixes that were tried. The
       remaining topologies, ``ov_fa_wor8_1`` among them, follow the same rule
       in their issue.
     - ``tests/test_8t_cells.py``: the schematic truth bench fails without
       each added device, and every core node keeps 0.1 x VDD from its
       switching point at tt and ss. Rows ``truth_xor8_failed_steps`` and
       ``truth_xnor8_failed_steps`` on the extracted slices.
   * - S2
     - The 24-transition walk changes one input at a time. Every neighbour of
       (0,0,0) has CO = 0 and every neighbour of (1,1,1) has CO = 1, so CO is
       never discharged into (0,0,0) or charged into (1,1,1). In an array the
       operands change together, for example from (1,1,0) to (0,0,0). A carry
       PMOS with a weak low on its gate could then leave CO near 0.7 V while
       the bench reports no failure.
     - high
     - The truth bench walks all 56 ordered pairs of different input states,
       on the schematic and on the extracted netlist. Failures, core levels
       and delay spreads are taken from all of them, and each delay is timed
       from the last input edge.
     - Covered for the mirror slice. ``ovchar truth`` writes the bench from
       ``benches/truth.sp.in``: one transient through an Euler circuit of the
       8 input states, so each of the 56 ordered pairs is one step, 6 ns
       each. signoff runs it as ``truth_mirror`` at tt and ss on the
       extracted slice, and the row ``truth_mirror_failed_steps`` holds it to
       no failed step. ``tests/test_truth_bench.py`` checks the walk and the
       bench's measurements on behavioral cells. The comparison bench
       (``make compare``, ``doc/comparison.md``) takes the failed steps, core
       levels and multi-input delays of every drawn slice and the kit
       reference from all 56 steps, timed from the last input edge, and
       ``tests/test_compare_reader.py`` reproduces them.
   * - S3
     - No adder slice or array is placed and routed in a block, because the
       routed block contains only the row cells (inverter, buffer, tie, tap
       and fill). OpenROAD treats CLASS BLOCK cells as macros and cuts the rows and rails
       around them. An operand pin that cannot be reached past a neighbouring
       obstruction, or array rails that miss the block's supply, would first
       show up with the datapath team and would mean redrawing all six slices.
     - high
     - The routed block places one 8-bit array of each topology as a fixed
       macro, connects its supplies, routes all its A, B, S and carry pins,
       and includes it in the block's DRC and LVS.
     - The routed block ``ov_front`` in ``block/`` (``doc/block.md``) holds
       every row cell and passes signoff's ``routed`` check, and
       ``tests/test_block.py`` holds its taps to 40 um in every row. It holds
       no adder array yet, because the arrays come in their own issue.
       Pending row ``plan:review:S3``.
   * - S4
     - Delays start at the slice's input pin, after the side-state loading of
       the driver has already shifted the edge. If the pin crosses 50% at
       60 ps after the buffer's input in one side state and at 80 ps in
       another, and pin to S takes 100 ps in both, the table shows no spread
       while the user's path varies by 20 ps. The pass-transistor slices gain
       most from this, and the ranking can favour the wrong cell.
     - high
     - Delay and spread are measured from the 50% point of the ramp at the
       driving buffer's input, with the same buffer for every slice and for
       the kit reference. The pin-to-output delay is kept as a second figure.
     - The comparison bench, ``make compare`` on commit 8d95400: every delay
       of ``build/results/compare_CORNER.csv`` is timed from the buffer's
       input, and the pin figures stand beside it (``doc/comparison.md``).
       ``tests/test_compare.py`` and ``tests/test_compare_reader.py`` check
       both.
   * - S5
     - CI must end within 60 minutes on 2 cores, where most steps run about
       four times slower, yet the plan set the 8-core limit at 25 minutes
       instead of 60 / 4 = 15. If only extraction, Liberty, the benches and
       sign-off slow down, their 16 minutes become 64 and CI takes 73
       minutes. If every step slows down, it takes 100.
     - medium
     - CI is held to 15 minutes on 8 cores. A timed run of ``.ci/run``
       restricted to 2 cores with ``taskset`` confirms it, and the result is
       recorded in ``doc/architecture_notes.md``.
     - The step timings printed by ``.ci/run`` and the 2-core run recorded in
       ``doc/architecture_notes.md``.
   * - T1
     - The Liberty needs 1,512 transients, and one of a schematic mirror
       slice with seven loads took 3.4 s to 6.9 s, about 93 CPU-minutes for
       six slices and more than 60 minutes of CI on 2 cores.
     - high
     - CI is budgeted in CPU-minutes. ``ovchar`` measures S and CO in the same
       runs, takes its time step from a measured comparison against the arcs
       tolerance, and prints its CPU time.
     - ``make steps`` and ``doc/liberty.md``, the ovchar benchmark in every CI
       run and the 2-core timing in ``doc/architecture_notes.md``. The cost of
       all six slices is still over the budget on the slower machine (pending
       row ``plan:budget:liberty``).
   * - T2
     - An energy window of 1.5 ns leaves out most of a pass-transistor
       transition: a pass NMOS carrying CI = 1 into a restoring inverter at ss
       still draws 2.5 uA at 1.5 ns, and 40% of the charge comes after the
       window.
     - medium
     - Energy is integrated over the whole 6 ns hold, less the new state's
       operating-point power, and the power at the end of each hold is
       reported beside the operating point.
     - ``make compare`` on commit 8d95400 (``energy_*`` and
       ``state_*_end_uw`` in the CSV, the unsettled states in
       ``doc/comparison.md``). The pass-device energy check in
       ``tests/test_compare_crosscheck.py`` holds the VDDI share of a
       transmission gate charging 300 fF to C x V x VDD within 10% (+6.1%).
   * - T3
     - A second walk through the 56 pairs enters the same (predecessor, state)
       pairs, so it repeats the core-level reading and cannot catch a doubled
       level near a rail.
     - medium
     - The core levels are compared with a second reader at the same instants
       and with one single-step run from the predecessor's DC point on a
       pass-transistor slice, at a level far from both rails.
     - ``tests/test_compare_reader.py`` (numpy reader, within 2%) and
       ``tests/test_compare_crosscheck.py``: the carry node's highest low of
       ``ov_fa_xnor8_1`` at tt, 0.466 V, agrees with one step from (1,0,1) to
       (0,1,0) within 10 mV.
   * - T4
     - Every slice is 10.08 um by 3.78 um, so a ranking by area is a tie, and
       the cell table counted devices before the added ones were known.
     - medium
     - The comparison gives the device count with the added devices, the gate
       area and the core width from ``ovgen``, and ranks by gate area.
     - ``make compare`` on commit 8d95400 and ``ovgen --measure``
       (``tests/test_measure.py``). The core width is the same 9.09 um for all
       three slices, so the table adds the device width, which is not.
   * - T5
     - An array of a late topology in the routed block would fail the
       configuration that holds the central cells, and a pending row for the
       routed item would hide a later row-cell regression.
     - medium
     - An array joins the block only in the landing where its own DRC, LVS
       and LEF items pass.
     - The arrays issue (pending rows ``plan:arrays`` and
       ``plan:review:S3``).
   * - U1
     - The fewest-devices rule gave ``ov_fa_xnor8_1`` an always-on pull-up of
       H in place of a keeper with its inverter, and roughly doubled its
       static power.
     - medium
     - Among the fixes that pass all 56 steps with 0.1 x VDD margin, a
       library cell takes the one with the least static power, then the
       fewest devices. The slice is judged again once the comparison bench
       measures it.
     - ``make compare`` on commit 8d95400 runs both schematics:
       19.8 uW mean with the pull-up and 10.6 uW with the keeper of
       ``benches/keeper/fa_xnor8_keeper.cir`` at tt, which
       ``tests/test_keeper.py`` holds to the truth bench and the margins.
       The slice is not redrawn yet (pending row ``plan:review:U1``).
   * - U2
     - Machines of one kind differ by a factor of about 2.4, and on the
       slower one the whole library's Liberty would take about 65
       CPU-minutes.
     - high
     - The CPU budget must hold on the slower machine, every issue gives the
       count and CPU time of its runs, and the Liberty runs get cheaper
       before the remaining slices land.
     - The CPU column of ``.ci/run`` and ``doc/architecture_notes.md``.
       Pending row ``plan:budget:liberty``.
   * - U3
     - A Liberty-sum check of an xnor8 chain in OpenSTA differs from the
       extracted chain by 24%, because OpenSTA carries the operands' slews
       into every CI and the bench drove the operands through buffers.
     - high
     - The array bench drives the operands as the Liberty runs do, and the
       OpenSTA test disables the arcs from the held operands. That does not
       close the case for ``ov_fa_xnor8_1``: its chain still misses the 10%
       with ideal operands and those arcs disabled when the carry rises, and
       when it falls with ``sg13g2_buf_1`` driving A and B, because the slice
       returns static current through its low A or B pin into the driver,
       while its tables hold the side inputs at ideal levels.
     - The arrays issue (pending rows ``plan:arrays`` and
       ``plan:crosscheck:arrays``).
   * - U4
     - With every bit of an array in the same side state, bits 1 to 7 come
       out within 1 ps and the pattern dependence stays hidden.
     - high
     - The array bench runs three propagate patterns and a slice's edge and
       load at both ends.
     - The arrays issue (pending row ``plan:arrays``).
   * - U5
     - One supply-step time cannot land between bits 2 and 5 at every corner.
     - medium
     - The step is timed for each corner and edge from that corner's steady
       run, and the test fails when it lands outside bits 2 to 5.
     - The arrays issue (pending row ``plan:crosscheck:arrays``).
   * - U6
     - An operating point with ideal inputs overstates what a pass-transistor
       slice draws: ``ov_fa_xor8_1`` entering (1,0,0) at tt would get a
       negative energy of about -100 fJ.
     - medium
     - The operating points are taken on the walk's own circuit with its
       buffers and VDDI, a negative energy is an error, and each state's
       end-of-hold power is listed beside its operating point.
     - ``make compare`` on commit 8d95400: ``ov_fa_xor8_1`` draws 75.6 uW in
       (1,0,0) at tt with its buffers, and no step has a negative energy.
       ``tests/test_compare.py`` checks that a negative energy stops
       ``ovchar compare`` and that the unsettled states are listed, each just
       past its limit.
   * - U7
     - Walks with a 10 ps step and array chains would take 47 to 65
       CPU-minutes against the 10 budgeted, and a swap of only the rise and
       fall labels would pass unseen in a table that pools both edges.
     - medium
     - The walks use the Liberty runs' solver settings, the swapped-edge fault
       re-reads the raw files already built, and the table gives each output
       edge as well as both.
     - ``ovchar compare`` prints its runs and CPU time in every CI run (12
       walks and 12 operating points, 161 CPU-seconds on commit 8d95400), and
       the CI step table in ``doc/architecture_notes.md``. The
       ``swapped_edges`` fault in ``signoff/ovadder.toml``.
   * - V1
     - ``ovchar`` reached the state before each falling input edge only by
       that input's rise from its DC point, and the state before each rising
       edge only from its DC point. The pass-transistor cores hold charge,
       and for several arcs that was the fastest way in. At tt, 0.0966 ns and
       23.4 fF the table of ``ov_fa_xnor8_1`` A to CO falling under B&!CI
       read 323 ps, where the slice takes 695 ps from the DC point of
       (1,1,0) and 730 ps after (0,1,1), (1,1,1), (1,1,0). The table of
       ``ov_fa_xor8_1`` CI to S rising under !A&!B read 219 ps against
       400 ps, and both default arcs lay below as well, so an array timed
       with the Liberty could pass where the chip fails.
     - high
     - Every conditional arc of both 8T slices is timed, at every slew and at
       tt and ss, from the slowest of seventeen ways into its starting state:
       its DC point, one step from the DC point of each other state, and two
       single-input steps from any state, each held 10 ns with the table's
       driver (``doc/liberty.md``). The cost is listed in pending row
       ``plan:budget:liberty``. The mirror slice keeps the plain runs,
       although one point of its tables lies past the limit (pending row
       ``plan:liberty:mirror_history``). Row V3 replaced the single 10 ns
       hold.
     - ``tests/test_history.py`` on the ways of this case at tt and ss and at
       the far corner of the table, and on every point where signoff's arcs
       check times the arc from DC points alone. ``tests/test_ways.py`` on
       the ways, the classes of states and the whole path on a cell without
       charge. ``make lib`` at commit 9a78dc3.
   * - V2
     - The documents gave the tt (25 C) and ss (125 C) corners alone, and a
       user who takes ss as the slow bound, as for the kit's own cells, is
       misled. At ss, 1.08 V and -40 C both 8T slices fail steps of the
       truth walk, and the xnor8 carry chain is slower still, in runs outside
       the build.
     - medium
     - ``doc/liberty.md`` and the README say that the library is
       characterised at 25 C and 125 C only, that ss does not bound the 8T
       slices, which are slower cold, and that cold corners come with the
       next release.
     - No run of the build. The next release's cold Liberty corners.
   * - V3
     - The 8T tables took each state as it stood 10 ns after its way, where
       an array holds its states for a few hundred picoseconds. In
       ``ov_fa_xor8_1`` the first XOR's output leaks down slowly in (0,0,0),
       so CI to S rising under !A&!B after B and CI fell together from
       (0,1,1) took 458 ps at tt and 861 ps at ss when (0,0,0) was held
       1 ns, against 402 ps and 679 ps in the conditional table and the
       default arc (0.0966 ns, 23.4 fF). Other arcs peak only after tens of
       nanoseconds.
     - high
     - Each way leaves its last state at five holds, from the moment the
       state is entered to 30 ns, and the DC point stands for the longest.
       A state counts as entered once the outputs are within 10% of their
       rails, or, after a step that switches no output, once no net moves
       faster than 10% of VDD per ns. The survey times the shortest and the
       10 ns hold of every way, and the 1, 3 and 30 ns holds of the ways
       that come within 15% of an arc's slowest (``doc/liberty.md``). The
       cost is listed in pending row ``plan:budget:liberty``.
     - ``tests/test_history.py`` on this case at 1, 3 and 10 ns at tt and
       ss, on the widest xor8 arc held 1 ns to 100 ns, and on the reported
       ways with their holds. ``tests/test_ovchar.py`` on the settling and
       stillness readings and ``tests/test_ways.py`` on the ways chosen for
       the other holds. ``make lib`` at commit 4e552a2.
   * - V4
     - The 8T slices' input capacitance came from the slowest way into each
       state. The CI pin of ``ov_fa_xor8_1`` read 11.66 fF with a range up
       to 17.18 fF at tt, and OpenSTA, which loads each net with the top of
       the next input's range, put an 8-bit xor8 carry chain at 1391 ps
       against 1147 ps in ngspice at tt (+21%) and 12% high at ss, past the
       10% of the Liberty-sum check.
     - medium
     - The pin capacitance and its range come from one more copy at the
       quickest slew and lightest load from the DC point of the state before
       each edge (``doc/liberty.md``). The tables still come from the slowest
       way and hold.
     - ``tests/test_chain.py`` on both propagate patterns of the 8-bit mirror
       and xor8 chains at tt and ss against OpenSTA, within 10%. ``make lib``
       at commit 3078244.
