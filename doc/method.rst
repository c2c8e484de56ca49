Method notes
============

PIMRO characterises a cell from its transistor netlist with our own ngspice runs on sky130A, using the models of
``libs.tech/combined/sky130.lib.spice``. The hd cells are run on the netlists that ``signoff extract`` writes from the
kit layout, and our monitor stages on their schematic netlists under ``stages/``. Every table value comes from such
a run. A measurement that fails fails its arc, which goes on the pending list, and no value is filled in.

Measurements
------------

Thresholds and units follow the shipped sky130_fd_sc_hd Liberty: delay at 50% of the supply, slew from 20% to 80%, time
in ns and capacitance in pF.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - measurement
     - definition
   * - delay
     - Input at 50% of the supply to output at 50% of the supply.
   * - transition
     - Output 20% to 80% of the supply (rise) or 80% to 20% (fall).
   * - input ramp
     - Straight ramp whose 20% to 80% time is the index value, so the full swing takes index / 0.6. A plain monitor
       stage is driven by the stage edge instead, with the same 20% to 80% time (Monitor grids and time steps).
   * - pin capacitance
     - Charge drawn from the input source, divided by the supply, over a window that covers the whole input ramp and
       the settling of the output (within 2% of its rail at the end of the window). Each input edge is measured at
       every sensitising state. The largest value of each edge is written as ``rise_capacitance`` and
       ``fall_capacitance``, and the larger of the two as ``capacitance``. A plain monitor stage writes the charge
       to the delay threshold instead (Monitor grids and time steps).
   * - three-state pin capacitance
     - Charge drawn by a ramp on the output pin (0.1 ns), through the closed hold switch of the enable bench, with its
       driver disabled, over the ramp and 1 ns after it, divided by the supply. Every input vector that disables the output is run with both edges, and the largest
       value is written as the pin's ``capacitance``.
   * - enable delay and transition
     - As delay and transition, with the output held at the opposite rail until the enabling edge starts (see
       Three-state arcs).
   * - disable delay
     - Input at 50% of the supply to the output having moved 10% of the supply from its level at the start of the
       input ramp, under a 200 kOhm pull to the opposite rail.
   * - leakage
     - Power delivered by every source of the bench at an operating point, at each input vector, written per vector
       with its ``when``. ``cell_leakage_power`` is the mean over the vectors (see Leakage).
   * - internal power
     - Energy drawn from VPWR over a window that covers the input ramp and the output settling, less the load's
       1/2 C V\ :sup:`2` share on a rising output, less leakage times the window. This follows the shipped hd
       Liberty, which declares ``switching_power_split_model : "true"``, read here as 1/2 C V\ :sup:`2` of switching
       energy booked to each output edge.

Delay and transition runs end with ``stop when`` once the output has passed its last threshold. Charge and energy runs
(pin capacitance, internal power) never use ``stop when``, because the supply and the input source still deliver
charge after the 80% point. For a rising output with 100 fF at 1.80 V that remainder is 0.2 C V\ :sup:`2` = 65 fJ, and a
1.5 ns index ramp lasts 2.5 ns, which can outlast the output edge.

Netlists and port roles
-----------------------

The reader takes X instances of the kit's MOSFET subcircuits. Their types come from the kit's model files: every
four-terminal subcircuit defined by a file of the ``tt`` section of ``libs.tech/combined/sky130.lib.spice`` is an
nfet or a pfet by the ``nmos`` or ``pmos`` models it holds or the subcircuits it places (21 types). An M card is
rejected at its line, because the kit defines no MOSFET models that ngspice could place from it.

Every port has a declared role. The supplies of an hd cell are the pins that the kit's LEF marks ``USE POWER`` or
``USE GROUND``, our stages and generators declare port roles in ``stages/ports.toml``, and a netlist of the user's own
takes ``--supply``, ``--bias`` and ``--signal`` (VPWR, VGND, VPB and VNB by default). A supply on device bodies alone
is a well pin (``nwell`` for pfet bodies, ``pwell`` for nfet bodies), and a supply on a source or drain is the
primary power or ground. These types give the Liberty ``pg_pin`` groups and the bench rail that each supply is wired
to. A port that sits on a channel and reaches no gate and no rail is an input only when it is declared a signal,
because an undeclared one cannot be told from a ground pin by its terminals (design review T2).

Pass logic and fights
---------------------

We recognise pass-transistor and transmission-gate logic with the same switch model as static CMOS. Groups of
channel-connected components that gate each other are evaluated round by round until nothing changes, with every
net of the loop starting at X, so a level found this way holds in every stable state of the loop. When both rails
reach a net at full strength, the two sides are compared as a resistive divider of W/L conductances, each pfet's
divided by a mobility ratio of 4.36 (drain current of nfet_01v8 over pfet_01v8 at W/L 1/0.15, 1.8 V on the gate and
0.1 V on the drain, tt). The fight is decided only when one side is at least four times stronger.
``tests/test_logic.py`` (``test_mobility_ratio_and_ratio_limit_against_ngspice``) measures both constants again in
one ngspice operating point, which every CI run repeats. Its run of 20 December gave 114.68 uA over 26.30 uA
(4.360), and at four times the strength the fought node sat at 0.181 V when the nfet wins and 1.707 V when the pfet
wins (10.1% and 5.1% of the supply from the winning rail). Two degraded drives are never decided by size, because
each is a source follower.

An output still at X, from a closer fight or from a loop whose level depends on its state, is settled in ngspice
at tt_025C_1v80, in one process per cell. Each such vector is held for 10 ns, and then every input in turn is taken
to its other level and back, with the outputs read at the start and after each round trip. Readings within 10% of a
rail give the truth entry. Readings that differ by more than 10% of the supply after different input histories mark
the cell as sequential, and it is rejected. This replaces the DC sweep up and down of design review T3, because
ngspice's ``.dc`` did not hold a latch's state: on ``tests/cases/nor_latch.spice``, with S swept from 1.8 V down to
0 V and R at 0 V in steps of 0.01 V, Q left the set level near S = 0.78 V and ended at the metastable 0.785 V
(``test_dc_sweep_loses_the_latch_state``, ``tests/cases/latch_dc.sp``, which every CI run repeats; steps of 0.1 V
and 0.001 V behaved alike in runs that were not kept). ``tests/test_logic.py`` rejects that latch through the slow transient (Q reads 0.785, 1.800 and
0.000 V at S=0 R=0). A net that floats in one of the tries is reported X without a sweep, because its DC level comes
from leakage alone. None of the six hd cells needs a sweep. A gate net that no channel reaches and that is no port
is an error that names the net and the device, because its level would come from leakage too
(``tests/cases/floating_gate.spice``).

Static paths
------------

After the switch model has settled a vector, the devices whose gates sit at their on level are searched for a path
from a supply (or a bias pin tied to one) at 1 to one at 0 through internal nets. An input pin ends the search,
because its driver holds it, so a restorer that fights a pass device is no static path. A cell with such a vector
fails recognition unless it is read with ``--ratioed``. The error names the first such vector, the devices of the
shortest path and the current from VPWR at that vector, from one ngspice process that holds the vector as the
sweep above does. With ``--ratioed``, every such vector goes through that sweep, whatever the switch model made of
the fight, and every output that is not floating must rest within 10% of the supply from a rail. A charge run of
``characterise`` that ends at such a vector then takes the resting level, not the rail, as the level the output must
settle to.

The current is the reading of the transient 10 ns after its start. ``tests/test_static.py``
(``test_static_current_and_level_agree_with_an_operating_point``) compares it and the resting level with a ``.op`` of
the same netlists in a second ngspice process, within 1% and 2 mV. The kit's hd cells have no static path and no
undriven gate: of the 367 subcircuits of ``sky130_fd_sc_hd.spice`` that are built from MOSFETs alone, the switch
model recognises 330, and the other 37 (fill, tap, decap and kapwr cells) fail on their supply pins or have no output
(``test_kit_cells_have_no_static_path_and_no_undriven_gate``, in every CI run). Our monitor stages are ratioed
by design in some configurations, so their proposals keep the switch model's levels and ``pimro configure`` settles
each one in ngspice, and the bias generators are never recognised.

Arcs and confirmation
---------------------

For each output and input, every assignment of the other inputs under which the output follows or opposes the input
is one sensitising state, kept with its own ``when`` in ``build/arcs/CELL.json``. The Liberty groups the states of one
related pin, output, timing type and sense into one timing group without ``when``, as the shipped hd Liberty does, and
each table entry is the delay of the slowest state at that grid point, with the transition of that same state. A
binate input (xnor2_1 A and B) therefore gets one ``positive_unate`` and one ``negative_unate`` group.

Before any table is run, every state and input edge gets one confirming transient at tt_025C_1v80 (input slew 0.1 ns,
load 5 fF), which must cross 50% of the supply in the predicted direction within 20 times a first estimate of 100 ps. A
monitor configuration is confirmed at each supply it is built at instead, at the same slew and load, within 20 times its
own expected delay there (see Monitor grids and time steps). Three-state states are confirmed on their own benches (see
Three-state arcs). A cell with no arc to confirm, a state that leaves an input undriven, or a transient that fails stops
the cell with a message that names the cell, arc and state. A cell whose output only floats for some vectors (a pull-up
network alone) is a three-state cell and is confirmed through its enable and disable arcs
(``tests/cases/pullup_only.spice``).

Three-state arcs
----------------

A three-state output (``three_state`` in Liberty, the vectors where the switch model gives Z) gets a
``three_state_enable`` and a ``three_state_disable`` group for each input that moves it between Z and a driven level.
The sense follows the edge of that input which enables or disables the output. For ebufn_2, TE_B falling enables Z
and TE_B rising disables it, so the enable group is ``negative_unate`` and the disable group ``positive_unate``, as in
the shipped Liberty. Both have their own bench, which switches on a fixture of the output:

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - bench
     - fixture (``decks/``)
     - check on the measured level
   * - enable
     - ``hold.sp``: a switch (1 Ohm) to the rail opposite to the driven level. The output starts free at the disabled
       operating point, is held from 1 ps on and is released at the start of the input ramp, 1 ns later.
     - The output is within 1% of the supply of the held rail at the release.
   * - disable
     - ``pull.sp``: 200 kOhm to the opposite rail, for the whole run. ``disable.run`` measures the level at the start
       of the ramp and the delay to a 10% move from it, and stops the run 25% of the supply off the driven rail.
     - The driven output is within 5% of the supply of its rail before the edge.

Both fixtures sit on every three-state output in every deck of the cell, and each run sets them by ``alter``, so one
process serves the plain, enable and disable benches (see Batches). A fixture that is not in use is open at 1e18 Ohm.

A disabled output keeps its charge, and with leakage alone it sits at 0.45 V or 1.34 V in ebufn_2 (design review
R3), so neither edge could be measured without a fixture. The pull moved the driven level of ebufn_2 by at most 2.15%
of the supply at tt_025C_1v80, 2.92% at ss_100C_1v60 and 1.84% at ff_n40C_1v95 (run library-20261219T225021-13016,
``fixture_off_rail`` in ``build/tables``). A stronger pull would leave the driven output short of its rail before the
edge, which the 5% check catches. The disable delay is mostly the pull's time constant with the load.

The hold time of the enable bench sets the delay. While the output is held at 0 V with A high, the node between the
series pull-up devices of ebufn_2 (``a_320_309``) leaks away through the pfets that A turns on, and the less charge it
keeps, the slower the output rises once enabled. Our first bench took the operating point with the output already
held, which is an infinitely long hold. signoff's arcs check, which starts an enabled output at the other rail, then
measured 71.86 ps where our table gave 76.03 ps (tt, 65 ps input, 0.5 fF), and 139.2 ps against 147.7 ps at ss (run
library-20261219T220856-9045). With the hold of 1 ns from the disabled operating point, the same points gave
71.35 ps against 71.63 ps and 138.2 ps against 138.8 ps, and every enable item of the check passed at all three corners
(run library-20261219T225021-13016). A hold of 1 ns stands for a bus that another driver turned around within the
previous nanosecond.

One point of each three-state table against signoff's arcs item, in that run:

.. list-table::
   :header-rows: 1

   * - corner
     - table
     - input transition, load
     - ours (ps)
     - signoff's ngspice (ps)
   * - tt_025C_1v80
     - enable ``cell_rise``
     - 65.47 ps, 0.5 fF
     - 71.35
     - 71.63
   * - tt_025C_1v80
     - enable ``cell_fall``
     - 801.8 ps, 0.5 fF
     - 331.6
     - 331.8
   * - tt_025C_1v80
     - enable ``rise_transition``
     - 65.47 ps, 0.5 fF
     - 37.76
     - 37.33
   * - tt_025C_1v80
     - enable ``fall_transition``
     - 801.8 ps, 0.5 fF
     - 35.96
     - 35.26

signoff notes that it does not simulate ``three_state_disable`` entries, so the disable tables have no such item.
That stands as a ``tool:`` row of ``signoff/pending``, and the second bench below stands in for it.

A disabled output makes no edge of its own, because the net's next edge comes from whatever drives it then. The
``three_state_disable`` group therefore holds ``cell_rise`` (0 to Z) and ``cell_fall`` (1 to Z) tables and scalar
transitions of zero. OpenSTA warns about a disable group without transitions.

The enable input's capacitance comes from the enable states (falling edge of TE_B) and the disable states (rising
edge), each on its own bench. The charge is integrated from the start of the input ramp, so that the jump of the held
output at 1 ps does not enter it. A disable run's window ends while the pull is still moving the output, so it only
has to show that the driver has let go: the output more than 5% of the supply off its driven rail.

signoff's arcs check does not simulate ``three_state_disable`` groups, and it does not compare the capacitance of a
three-state output. ``tests/test_three_state_second.py`` therefore compares, on ebufn_2 at tt, the disable delays
(0.122 ns input, 0.5 fF) with a second bench whose waveforms are measured in Python, and the output capacitance with a
constant-current drive of the disabled output. ``tests/test_three_state.py`` puts a switch-level three-state stage
(``tests/cases/switch_tristate.spice``) just inside and just past the 5% pull check, and its output just short of and
just past the 10% move.

Leakage
-------

Leakage is taken at an operating point for every input vector, at the end of the ngspice process of each cell and
corner (``decks/leakage.run``). The power is the sum over every source of the bench of its voltage times the current it
delivers: VPWR and VPB at the supply, VGND and VNB at 0 V (so they add nothing), and each input source at its level.
At an operating point this equals the power dissipated in the cell. In the hd cells most of it comes from VPB, the
reverse-biased junctions of the n-well. A disabled three-state output floats at the operating point.

``gmin`` is lowered from the default 1e-12 S to 1e-15 S for these runs. ngspice places gmin across every junction,
and at 1.8 V the default adds 1.8 pA to each reverse-biased one, which is as much as the leakage itself. For ebufn_2
at !A&!TE_B (tt) ``tests/test_three_state_second.py`` measured 18.48 pW at 1e-12 S, 5.537 pW at 1e-15 S and 5.524 pW at
1e-18 S when it was written, and it fails if the default comes within a factor of 2 of our value. signoff's arcs
check prints the same two figures for that vector.

A vector that leaves no path from a supply to ground draws only gmin currents, whose sum can come out of either
sign. A sum down to minus gmin times the supply squared (3.24e-15 W at 1.80 V) is written as zero, with the sum kept
in the tables file, and a sum below it fails the cell. The pull-up of ``tests/cases/pullup_only.spice`` with A high
gave -2.65e-17 W (run characterise-20261220T002402-23948, under the former check, which failed it).

``cell_leakage_power`` is the mean over all input vectors. ``tests/test_three_state_second.py`` compares the largest
leakage of ebufn_2 at tt with the mean source power of a 20 ns held transient. That vector lies apart from every other
vector of the cell, so a value written under the wrong ``when`` fails as well as a factor of 2.

Comparison with the shipped Liberty
-----------------------------------

``pimro compare`` reads the shipped sky130_fd_sc_hd Liberty of each locked corner with liberty-parser and compares
every hd cell of a scope with it: our structure from the netlist (recognition and arcs), and each Liberty file of that
cell and corner, committed under ``liberty/`` or built under ``build/liberty``. It compares pins and directions, the function of each output as a truth
table over the driven vectors, ``three_state``, each timing group's related pin, timing type and sense, the ``when``
conditions of ``leakage_power`` as sets of input vectors, and the ``when`` conditions of ``internal_power``. No table
value is read. A difference must stand in ``signoff/pending`` as ``pimro:shipped:CELL:ITEM``, and a row that holds no
difference fails too. Internal power is not built, so the two TE_B groups of ebufn_2 (``when A`` and ``when !A``) are
the one difference today. CI runs the comparison for the committed scope.

Grids and simulator settings
----------------------------

The index grids of the hd cells cover the ranges of the shipped hd tables with geometric series of 9 points, input
transitions from 0.01 ns to 1.5 ns and loads from 0.0005 pF to 0.125 pF. With 9 points per axis, signoff's check between
grid points passed for all six hd cells at all three hd corners (full scope after run library-20261219T225021-13016),
so no point was added. The monitor configurations have grids of their own (next section).

Every deck uses ``.option method=gear reltol=1e-4 trtol=0.15``. With the default ``trtol`` a slow input ramp driving a
light load gave 20% to 80% output edges up to 90% long, which signoff's arcs check found on the library of run
library-20261219T195845-9934 (64 ps where a 1 ps step gives 34 ps, xnor2_1 at 0.43 ns and 1 fF). For the hd cells and a
user's cell, the largest time step is 1/20 of the input ramp or of the expected output edge, whichever is shorter, and
the stop time is the ramp plus 20 expected delays, scaled from the confirming run by load. The leakage operating points
keep ``reltol=1e-3``, because at 1e-4 two of them at ff_n40C_1v95 did not converge (xnor2_1 at A&B and mux2i_2 at
!A0&A1&!S, run library-20261220T012859-30035).

Pin capacitance is taken at an input transition of 0.1 ns and the middle load of the grid (no load for a monitor
configuration), for both edges at every sensitising state. It is compared at one point with a second bench that charges
the input from a constant current (``tests/test_pincap_second.py``). The two agreed within 3.1% on xnor2_1 A at tt when
the test was written, which catches a factor of 2. Rise and fall capacitance of that pin differ by only 0.1%, so the
comparison cannot tell a swapped edge; that test is a listed miss.

Batches are cached by the text of their deck under ``build/cache``, so that a rebuild after a change that leaves a
deck unchanged (the Liberty writer, the sense label of an arc) runs no simulation again. A failed batch is never
cached.

Monitor grids and time steps
----------------------------

A monitor configuration switches in 21 ps to 0.78 us per edge at fan-out 1 (``stages/configurations.toml``), so it has
its own grid and time step at each supply. ``pimro library`` makes them before any table is run
(``flow.monitor_grids``), from the settle transient that ``pimro configure`` ran at fan-out 1 and from three kinds of
runs of the configuration itself:

#. Pin capacitance of A at no load, both edges, whose larger value is one input. At a gate input the charge drawn
   depends on where the output settles and not on how it gets there, so the load does not enter it. At a channel
   input the restorer's current also flows through A until Y switches, so the charge of a falling A grows with the
   load and the input transition, and the written capacitance holds at no load and 0.1 ns only.
#. The confirming runs, at 0.1 ns and 5 fF, each bounded by 20 expected delays.
#. One run of each output edge at eight inputs, driven by the transition at one load of the other edge, which is what
   a like stage drives into it. It gives the transition at eight loads.
#. For a plain stage only, the charge to the delay threshold of each edge of A: the charge drawn until A reaches half
   the supply, over half the supply, with A driven by the stage edge at the settle transient's edge of the same sense
   and the output loaded by one input of the first kind. This is the capacitance written for the stage, and one
   input is its larger edge.

The loads then run from one to eight inputs, and the input transitions from a tenth of the faster transition at one load
to twice the slower one at eight loads, or to 1.5 ns where that is longer. The last point of the hd index is 1.5 ns, so
an hd cell within its own limits drives any stage inside its tables. Both are geometric series whose neighbours are at
most 1.5 apart. Their ends are rounded outwards, so that the fan-out check passes on the very capacitance that was
measured. Each Liberty file holds one cell at one corner with its own templates, and declares the last slew index as
the ``max_transition`` of its input and as the library's ``default_max_transition``. A timer takes any input
transition up to that value without a message, and past the last index OpenSTA extrapolates from the last interval.
Signoff's arcs check takes no point there, so the bench ``max_transition`` of the monitor scopes (``pimro point``) runs
``pimro_inv`` at its declared value and one input of load at each supply. On the committed Liberty of run
library-20261221T091151-2678 every table lies within 0.09 of the allowance of 5% or 2 ps there. The grids of the fastest
and the slowest configuration:

.. list-table::
   :header-rows: 1

   * - configuration, supply
     - transition at one load (rise, fall)
     - input transition (ns)
     - load (fF)
   * - ``pimro_inv``, 1.80 V
     - 26.6 ps, 23.9 ps
     - 17 points, 0.00239 to 1.50
     - 7 points, 20.6 to 165
   * - ``pimro_custom_inv_bn_bn_vdd_vss``, 1.20 V
     - 16.0 ns, 781 ns
     - 22 points, 1.60 to 6,670
     - 7 points, 18.1 to 145

The first row is the committed Liberty of run library-20261221T034315-9864 and the second comes from run
monitor-grid-20261220T175318-6920, whose grids ended at twice the eight-load transition alone. That rule changes
nothing for a configuration whose slew index already ended past 1.5 ns.

The spacing comes from ``tools/monitor_grid.py`` (run monitor-grid-20261220T175318-6920, ``reports/monitor_grid.md``).
It took the configuration of each stage with the longest settle delay at each supply, ran its grid with neighbours at
most 1.5, 2 and 3 apart and a point in the middle of every cell, and compared the middle with the bilinear interpolation
of the four corners. Signoff's arcs check allows 5% or 2 ps between grid points, and we keep the interpolation within
half of that, which leaves the other half to the table's own error. At 1.5 on both axes the largest error was 0.41 of
the allowance for transitions and 0.44 for delays. A load ratio of 2 gave 0.60 for delays, and 2 on both axes gave 1.01.
In the same run the pin capacitance of ``pimro_custom_inv_bn_bn_vdd_vss`` at 1.20 V was 18.1 fF (rise) and 18.11 fF
(fall) at no load against 18.12 fF and 18.11 fF at eight inputs. ``flow.assemble`` still fails a configuration whose
load index does not span one to eight of its own inputs, by the capacitance in its tables. With these grids signoff
passed all 36 arcs items of ``pimro_inv`` at its three supplies, the items between grid points included (committed
scope, Liberty of run library-20261221T034315-9864).

One kind of table misses that allowance at any spacing we can afford. When the fast edge of an asymmetric configuration
is driven by an input ramp tens of times longer than the edge itself, the output crosses half the supply before the
input does, and the delay changes sign as the slew grows. Near that crossing 5% of the delay is no allowance, and the
interpolation error reached 30 times the allowance at a ratio of 1.5 (the rise of ``pimro_starved_inv_bn_vss`` at
1.20 V, at 730 ns and 61.8 fF). Four tables of the study change sign: the falls of ``pimro_custom_inv_vdd_bn_vdd_vss`` at
1.80 V and ``pimro_custom_inv_vdd_bp_vdd_vss`` at 1.50 V, and the rises of ``pimro_custom_inv_bn_bn_vdd_vss`` and
``pimro_starved_inv_bn_vss`` at 1.20 V. These slews are ring conditions: in a ring of ``pimro_custom_inv_bn_bn_vdd_vss``
at 1.20 V the rise is driven by a 781 ns fall. Signoff's check between points will fail such a cell whenever its point
lands in that band.

A plain stage is a configuration of ``pimro_inv``, ``pimro_cmos_load_inv`` or ``pimro_starved_inv`` whose bias pins sit
at rails (``flow.EDGE_STAGES``), which in the committed library are ``pimro_inv``, ``pimro_cmos_load_inv_vdd_vdd`` and
``pimro_starved_inv_vdd_vss``. In a ring it is driven by an edge with slow tails outside 20% to 80%, and the next stage
draws less charge up to the delay threshold than over the swing, because its own output has hardly moved by then. The
two act against each other and cancel at 1.80 V only. In runs that were not kept, one ``pimro_inv`` stage at 1.20 V,
driven by the edge of its own ring instead of a straight ramp of the same transition, fell 18% later (66.3 against 56.2
ps into the written capacitance), and loaded by a like stage instead of that capacitance, 7.5% sooner. At 1.80 V both
were 11%. The two together gave the delay in the ring within 0.3% at both supplies, with the load taken as the charge to
the delay threshold.

So a plain stage is characterised with the stage edge, ``characterise.STAGE_WAVEFORM``, the mean normalised edge of
the 11-stage ``pimro_inv`` ring at 1.80 V and 1.20 V, and its written capacitance is the charge to the delay threshold
(item 4 above). Each of its Liberty files declares the edge as the library's ``normalized_driver_waveform`` at every
slew index. Signoff's arcs check drives every cell with its own Liberty's driver waveform, or a straight ramp where
there is none, and ``pimro point`` does the same. Signoff's capacitance check compares the charge over the swing
within a factor of 1.35, and for ``pimro_inv`` at 1.20 V it is 18.1 fF against 16.77 fF written.
``tests/test_stage_edge.py`` runs the ring again against the edge, and a chain of three ``pimro_inv`` against the
written capacitance.

A channel input, or a stage whose bias comes from a generator, makes edges of other shapes. With the stage edge and
the charge to the delay threshold, the rings of ``pimro_npass_inv_vdd`` and ``pimro_starved_inv_bp_vdd`` were
predicted 15% to 31% fast at every supply that run could judge, and that of ``pimro_custom_inv_vdd_vss_vss_bn`` within
3.2% (run rings-20261221T083914-29268, on Liberty built that way and not kept). These cells keep a straight ramp and
the charge over the swing, under which their rings pass. So does the custom stage with its bias pins at rails: in the
full scope built with the stage edge (run library-20261221T093721-4185), the charge to the delay threshold of a falling
A in its four such configurations was 0.71 to 0.73 of the charge over the swing at 1.80 V and 1.50 V, outside
signoff's capacitance check, and those eight items failed it.

The largest time step of a monitor run is the longer of the input ramp (0 to 100%) and the expected output edge, over
20. Under the stage edge the ramp is the straight ramp of the same transition, and the stop time covers the whole edge,
3.41 transitions long. When the ramp is the shorter, its pwl corners are breakpoints, at which ngspice cuts its step to
a tenth of the ramp, and after the ramp the step follows the edge. When the ramp is the longer, the output edge falls
inside it, where the truncation error sets the step. The expected delay and edge are those of the settle transient at
that supply, scaled by the load in inputs (never below one input), and the expected delay adds half the ramp. The stop
time stays the whole input edge plus 20 expected delays. In run monitor-grid-20261220T175318-6920 a run at a tenth of
this step moved no delay or transition at the four corners of any grid by more than 0.48%. The point of design review
U1's kind, the smallest slew into the largest load of ``pimro_custom_inv_bn_bn_vdd_vss`` at 1.20 V on its falling output
(1.595 ns, 144.8 fF), was also run under the hd rule and at a tenth of it, which resolves the ramp without the
breakpoints:

.. list-table::
   :header-rows: 1

   * - largest step
     - delay (us)
     - transition (us)
     - time points
     - ngspice analysis (s)
   * - longer of ramp and edge, over 20
     - 2.502
     - 3.335
     - 180
     - 0.020
   * - shorter of ramp and edge, over 20 (hd cells)
     - 2.501
     - 3.335
     - 36,446
     - 2.06
   * - shorter of ramp and edge, over 200
     - 2.501
     - 3.335
     - 364,063
     - 18.2

Our rule is within 0.032% in delay and 0.020% in transition of the last row. ``tests/test_monitor_grid.py``
(``test_near_threshold_point_agrees_with_a_ten_times_finer_step``) repeats that comparison in every CI run on
``pimro_custom_inv_bn_bp_vss_vdd`` at 1.20 V, a test wrapper with its generators inside (``tests/cases/``), at the
smallest slew and largest load of the grid that the flow makes for it, within 1%.

In that run ``pimro_npass_inv_vdd`` at 1.80 V stopped before its grid: after the run with a rising input, ngspice
printed ``doAnalyses: Too many iterations without convergence`` when ``stop when`` ended the run with a falling input,
and the runner fails a run on that line (``reports/monitor_grid.md``).

Transition accuracy
-------------------

With ``reltol=1e-3`` our transitions were up to 9.5 ps (7.5%) longer than those of a run with a fixed largest
step of 0.5 ps and ``reltol=1e-4``, while delays agreed within 0.8%. ``tools/deck_options.py`` ran every NLDM grid
point of every state of xnor2_1, ebufn_2 (plain, enable and disable benches) and ``pimro_inv`` at tt_025C_1v80,
1,260 transients per setting, under each setting below and that reference (run deck-options-20261220T024729-3739,
``reports/deck_options.md``). Halving the reference's step from 1 ps moved no delay by more than 0.12 ps and no
transition by more than 0.03 ps. A point passes within 1 ps or 1% of the reference. The time is the analysis time
per transient with 3 batches at once, model load excluded.

.. list-table::
   :header-rows: 1

   * - setting
     - worst transition error
     - points outside
     - ms per transient
   * - ``reltol=1e-3``, step 1/20 (the former decks)
     - +9.52 ps, +7.48%
     - 75
     - 91
   * - step 1/40
     - +3.19 ps, +2.46%
     - 8
     - 123
   * - step 1/80
     - +2.74 ps, +1.08%
     - 1
     - 197
   * - ``trtol=7`` (default)
     - +35.15 ps, +13.87%
     - 161
     - 90
   * - ``method=trap``
     - +5.09 ps, +5.92%
     - 18
     - 87
   * - ``reltol=1e-4``, step 1/20 (kept)
     - +4.01 ps, +1.96%
     - 0
     - 102
   * - fixed 1 ps step, ``reltol=1e-4``
     - +0.03 ps, +0.17%
     - 0
     - 227

The error comes from the solution at ``reltol=1e-3`` and, to a lesser part, from ``meas`` interpolating linearly
between few time points. On the fall transition of xnor2_1 at 0.80 ns and 62.7 fF (the point the issue named), the
former setting read 510.15 ps against 505.24 ps, of which 1.87 ps came from interpolation and 3.03 ps from the
solution, with 12 time points inside the edge and an output up to 3.0 mV off the reference. At ``reltol=1e-4`` the
edge holds 25 time points, and the reading is 506.33 ps. That point was +0.97% long with the former decks, so it
passed alone, and 75 other transitions did not. The kept setting takes 927 Newton iterations per transient against
778 (+19%) and about 12% more wall time over three passes each, which the study puts at no more than 29 s of the CI
run on two cores. Its largest transition
errors are 4.01 ps, which is 0.29% of 1,392.6 ps (xnor2_1 B->Y rise at 1.5 ns and 62.7 fF), and 1.96%, which is
0.80 ps (xnor2_1 A->Y rise at 0.80 ns and 0.5 fF).

Timed paths
-----------

Yosys maps a small design onto one cell of each written library (a 4-input parity tree onto three xnor2_1, a 5-stage
chain onto ``pimro_inv``), OpenSTA times it with our Liberty, and ngspice simulates the same mapped netlist built from
the same transistor netlists with the same input transition (0.1 ns) and output load. The input edge is a straight ramp,
or the library's ``normalized_driver_waveform`` where its Liberty declares one, as for the plain stages. ngspice holds
the other inputs at levels under which exactly the path that OpenSTA reports switches. Arrivals must agree within 10%.
OpenSTA gives each net the largest slew of all arcs into it, and on a binate cell without ``when`` that is often the
slew of the other sense. In run paths-20261219T203221-23919 this made the hd paths up to 8.85% pessimistic at
tt_025C_1v80, while a walk through our tables with each path's own slews stayed within 1.91% of ngspice. The monitor
chain of ``pimro_inv``, characterised with the stage edge, agreed within 2.81% at all three supplies when driven by that
edge (run paths-20261221T101733-6720, on the committed Liberty). Driven by a straight ramp of 0.1 ns it was 10.92% slow
at 1.20 V on the falling input (run paths-20261221T100750-6104), because its first stage then sees an edge that its
tables do not assume.

Scopes and corners
------------------

``pimro library`` measures every corner of the locked limits file and writes to ``build/liberty``. A corner enters
the written library only when the scope file of the signoff configuration gives it a ``lib``.

With the six hd cells, the kit median is 6.64% at tt_025C_1v80, 11.72% at ss_100C_1v60 and 19.65% at ff_n40C_1v95
against a limit of 10% (run library-20261220T021423-1525 at ``reltol=1e-4``, ``reports/library.md``). With
``reltol=1e-3`` they were 6.80%, 11.59% and 19.89% (run library-20261219T225021-13016). signoff's own ngspice runs of
the same corners agree with our tables (all 738 items of its arcs check passed in both runs), so the difference
lies between the corner models of ``libs.tech/combined`` and the kit's tables. Our tables are faster than the kit's
at ss (median -16.3% for cell_fall) and slower at ff (+23.3% for cell_rise), by signoff's reference tables after run
library-20261219T223151-10743 at ``reltol=1e-3``. mux2i_2 (22.9%) and fa_1 (29.5%) lie furthest. Timed paths at ss
reach +10.09% and at ff +7.60% (run paths-20261220T023431-2536).
Both corners are left out of the written library and stand in ``signoff/pending`` with their figures.

The CI sample is xnor2_1 and ebufn_2 at all three hd corners and ``pimro_inv`` at its three supplies, which covers a
binate cell, the three-state benches and a stage. The committed scope holds all six hd cells at tt_025C_1v80, and CI
rebuilds the two sample cells and compares them with the committed files.

Budget
------

One ngspice process serves every run of a cell at a corner (see Batches), so the time goes to the analyses. The CI
sample (``pimro library --scope ci --jobs 2``, 3,886 transients) was built both ways on this machine, which other
work shared at a load average of 3 to 5 on 8 cores:

.. list-table::
   :header-rows: 1

   * - runner
     - run
     - processes
     - model load (s)
     - ngspice time (s)
     - share in model load
     - wall (s)
   * - ``alterparam`` and ``reset`` (commit a41a9ea)
     - library-20261220T161706-16108
     - 62
     - 372.6
     - 605.7
     - 62%
     - 311
   * - ``alter``, no ``reset``
     - library-20261220T165219-29210
     - 12
     - 86.8
     - 257.6
     - 34%
     - 138

In the second run ngspice reported 160.7 s of transient analysis (``rusage trantime``). Its time after the model
loads came to 44.0 ms per run, against 41.7 ms of analysis per transient. The other four hd cells were built the same
way in run library-20261220T165815-31346 (scope ``committed``, with the batches of the CI sample taken from the
cache): 20,868 transients in 16 processes, 105.6 s of model load in 1,187.6 s of ngspice time (8.9%) and 622 s on
the wall. An NLDM run, from its mark in the output to the next, took on average over every grid point, state and
corner:

.. list-table::
   :header-rows: 1

   * - cell
     - sensitising states
     - ms per run
     - of which analysis
     - run
   * - ``pimro_inv``
     - 1
     - 5.8
     - 4.5
     - library-20261220T165219-29210
   * - a2bb2oi_1
     - 12
     - 29.2
     - 27.1
     - library-20261220T165815-31346
   * - xnor2_1
     - 4
     - 33.0
     - 30.6
     - library-20261220T165219-29210
   * - maj3_1
     - 6
     - 35.0
     - 32.7
     - library-20261220T165815-31346
   * - mux2i_2
     - 6
     - 36.9
     - 34.3
     - library-20261220T165815-31346
   * - ebufn_2
     - 5
     - 68.0
     - 64.9
     - library-20261220T165219-29210
   * - fa_1
     - 18
     - 74.4
     - 70.7
     - library-20261220T165815-31346

The machine load moves such times by tens of percent from one run to the next, so the cost of ``reset`` was
measured with both runners at once. ``tools/reset_cost.py`` runs the NLDM decks of one state of the first run, with
``rusage trantime`` after each ``tran``, beside the same runs cut from the decks of the second, two processes at once
(run reset-cost-20261220T165610-29857, tt_025C_1v80). The delays of the two agreed exactly:

.. list-table::
   :header-rows: 1

   * - cell
     - state
     - runs
     - with ``reset``, ms per run
     - of which analysis
     - without, ms per run
     - of which analysis
   * - ``pimro_inv``
     - A->Y
     - 126
     - 24.5
     - 4.8
     - 5.2
     - 3.8
   * - xnor2_1
     - A->Y !B
     - 162
     - 65.1
     - 30.3
     - 37.0
     - 34.2
   * - xnor2_1
     - B->Y !A
     - 162
     - 60.1
     - 28.5
     - 33.6
     - 31.1
   * - ebufn_2
     - A->Z !TE_B
     - 162
     - 53.5
     - 21.2
     - 22.5
     - 20.4
   * - ebufn_2
     - TE_B->Z enable !A
     - 81
     - 84.3
     - 53.0
     - 61.3
     - 57.7
   * - ebufn_2
     - TE_B->Z disable !A
     - 81
     - 105.0
     - 70.0
     - 71.9
     - 69.1

``reset`` cost 19 ms per run on ``pimro_inv`` and 23 to 33 ms on the hd cells, which is 0.4 to 5 times the analysis
itself. Without it a run costs its analysis and 1.4 to 3.6 ms of ``alter``, ``display`` and ``meas``.

The last full library (run library-20261219T225021-13016, with ``reset`` and ``reltol=1e-3``, 8 batches at once on
8 cores) took 24,754 transients in 220 ngspice processes, 1,809 s of model load and 2,685 s of analyses, 580 s on
the wall. fa_1 alone is 8,748 of those transients at three corners, which is why it stays out of the CI sample.

A monitor configuration takes three ngspice processes at each supply, one for the pin capacitance, one for the
confirming and the eight-load runs and one for its tables, because each sizes the next, and each pays about 7 s of
model load for under a second of analysis. In the CI sample of seven configurations (run library-20261220T180251-8190,
63 processes, 5,166 transients) model load was 368 s of 404 s of ngspice time (91%), against 36 s of analysis. The
targets of under 10% of ngspice time in model load and of total ngspice time within 1.5 times the analysis time are
therefore not met for monitor cells (``pimro:runner:model_load`` in ``signoff/pending``). One grid
transient of the slowest configuration of each stage at each supply costs, in run monitor-grid-20261220T175318-6920 (two
processes at once, model load excluded, with ``reset``), the wall time of its grid batch over its transients, with the
time points that ngspice reports:

.. list-table::
   :header-rows: 1

   * - supply
     - configuration
     - grid transients
     - ms per transient
     - time points, mean and largest
   * - 1.80 V
     - ``pimro_custom_inv_vdd_bn_vdd_vss``
     - 336
     - 43
     - 175, 235
   * - 1.80 V
     - ``pimro_starved_inv_bp_vss``
     - 294
     - 35
     - 134, 174
   * - 1.80 V
     - ``pimro_ppass_inv_vss``
     - 224
     - 31
     - 155, 196
   * - 1.80 V
     - ``pimro_cmos_load_inv_vdd_vss``
     - 182
     - 31
     - 140, 178
   * - 1.80 V
     - ``pimro_inv``
     - 182
     - 22
     - 134, 173
   * - 1.50 V
     - ``pimro_custom_inv_vdd_bp_vdd_vss``
     - 392
     - 42
     - 166, 230
   * - 1.50 V
     - ``pimro_starved_inv_bn_vss``
     - 364
     - 33
     - 132, 200
   * - 1.50 V
     - ``pimro_ppass_inv_vss``
     - 238
     - 25
     - 168, 199
   * - 1.50 V
     - ``pimro_npass_inv_vdd``
     - 238
     - 32
     - 139, 172
   * - 1.50 V
     - ``pimro_cmos_load_inv_vdd_vss``
     - 196
     - 35
     - 129, 168
   * - 1.50 V
     - ``pimro_inv``
     - 196
     - 24
     - 125, 163
   * - 1.20 V
     - ``pimro_custom_inv_bn_bn_vdd_vss``
     - 308
     - 42
     - 161, 205
   * - 1.20 V
     - ``pimro_starved_inv_bn_vss``
     - 518
     - 29
     - 127, 207
   * - 1.20 V
     - ``pimro_ppass_inv_vss``
     - 308
     - 24
     - 175, 214
   * - 1.20 V
     - ``pimro_npass_inv_vdd``
     - 308
     - 22
     - 160, 195
   * - 1.20 V
     - ``pimro_cmos_load_inv_vdd_vss``
     - 210
     - 27
     - 118, 153
   * - 1.20 V
     - ``pimro_inv``
     - 210
     - 20
     - 116, 161

The slowest library configuration at each supply is the first row of that supply. ``pimro_npass_inv_vdd`` at 1.80 V has
no figure, because it stopped before its grid (see Monitor grids and time steps). The CI sample built with the grids of
that run (run library-20261220T173044-5331, on the code of commit adc7c56 before it was committed, two jobs, not
pinned) took 364 s on the wall in 67 ngspice processes, with ``pimro_inv`` at 24.5 ms per NLDM transient and 182 grid
transients at each supply, where the former stage grid had 126. Slew indices that reach 1.5 ns give ``pimro_inv`` 238
grid transients at 1.80 V and 1.20 V and 252 at 1.50 V. The six configurations of the committed monitor library took
4,792 transients in 54 ngspice processes with them, 480 s of model load against 60 s of analysis (run
library-20261221T034315-9864, seven jobs, not pinned).

The first build of the full monitor scope (run library-20261220T182214-11392, commit d66821c, four jobs on cores
shared with a CI run) took 1,566 ngspice processes and 52 minutes on the wall before it failed on three runs whose stop
held at the first time point past the input's midpoint, which the runner read as early (fixed in 0d66a66). A failed
run writes no cost figures. Run library-20261220T191455-18533 then simulated the three batches again and took the
other 1,563 from the cache. Run library-20261221T034555-10108 (the code of commit 39fc52a, six jobs on cores 2 to 7,
with the 54 batches of the committed scope taken from the cache) took 1,512 ngspice processes, 145,628 transients and
2,629 s on the wall. Model load was 12,291 s of 15,129 s of ngspice time (81%), against 2,387 s of transient analysis.

``.ci/run`` on a clean clone of commit c8391b4, pinned to two cores (``taskset -c 0,1``) with an empty HOME, passed in
2,289 s against 45 minutes, on a machine that built the full monitor scope on four other cores at the same time.
pytest took 863 s (898 passed, 2 xfailed), the library run of the CI sample with its seven monitor configurations
(run library-20261220T182913-13986) 291 s on the wall in 62 ngspice processes (7,894 transients, 66% of 571 s of
ngspice time in model load), and the configuration check (run configure-20261220T185404-16380) 512 s.

``.ci/run`` on a clean clone of commit 140d7ca, pinned to two cores (``taskset -c 0,1``) with an empty HOME, passed in
1,698 s. Its library run of the CI sample (run library-20261220T135759-4383) took 289 s on the wall, pytest took 758 s
(711 passed, 2 xfailed) and the configuration check (run configure-20261220T141653-4932) 457 s.

``.ci/run`` on a clean clone of commit 923c871, pinned to two cores (``taskset -c 0,1``) with an empty HOME, passed in
1,498 s. pytest took 537 s (582 passed, 2 xfailed), and the configuration check (run
configure-20261220T112913-17966) took 459 s on the wall. It settled 537 assignment and supply pairs in their windows
and 8,400 pairs at the extremes of their training range, with 839 s of ngspice time on the two cores, 116 s of it
loading the models. The full run configure-20261220T110127-16142 on eight cores gives the split: 269 s of ngspice
time for the settling (49 s of model load) and 423 s for the extremes (53 s of model load), besides one process for
the threshold mismatch (about 13 s of model load and 25 s of sweep) and one for the generator levels.

``.ci/run`` on a clean clone of commit 5f4f47d, pinned to two cores (``taskset -c 0,1``) with an empty HOME, passed in
1,060 s. Its library run of the CI sample (run library-20261220T054333-13913) took 398 s on the wall, pytest took
362 s, and the configuration check (run configure-20261220T055743-15681) settled 276 assignment and supply pairs
of the six stages in 6 ngspice processes in 85 s on the wall (43 s of model load and 105 s of ngspice time on the
two cores).

``.ci/run`` on a clean clone of commit b278422, pinned to two cores (``taskset -c 0,1``) with an empty HOME, passed in
1,287 s against 45 minutes. Its library run of the CI sample (run library-20261220T031628-5500) ran 3,886 transients
in 62 ngspice processes in 545 s on the wall (650 s of model load and 419 s of analyses on the two cores), and pytest
took 406 s, of which the new ngspice tests of the command line, the recognition sweep and the switch-model constants
are most of the growth from 128 s. The clean run of commit a67c125, before ``reltol=1e-4`` and those tests, passed in
749 s.

Batches
-------

Loading the kit models takes about 7 s per ngspice process, so one process serves every run of a cell at a corner:
every sensitising state, edge and grid point, and the pin capacitance, output capacitance and leakage runs.
Confirmation has one process per cell at tt_025C_1v80, because the grid runs are timed from its delays. A cell at a
corner is cut into parts of equal run count only as far as ``--jobs`` needs: a part holds at least the total run
count divided by the jobs and never fewer than 100 runs, and the largest batches start first. Two cells never share
a process, because every transient would then simulate both.

The decks have no ``reset``, which re-parses the whole expanded deck (8,598 lines for xnor2_1) before every
transient. Each input is a PWL source, each output has its own load capacitor, and each three-state output has its
hold and pull fixtures. Every run sets all of them, in this order:

#. ``delete all``, then the run's own ``save`` list,
#. ``alter`` of the PWL vector of every input source (``alter @VA[pwl] = [ ... ]``), of every load capacitor and of
   both fixtures of every three-state output,
#. ``alter`` of every device that the run shifts or that an earlier run of the deck shifted,
#. ``stop when`` and ``tran``,
#. ``display`` and ``rusage trantime`` between two marks, then the last time point and the output level there,
#. ``meas``, the result row and ``destroy all``.

Without ``reset`` the ``stop`` conditions of earlier runs stay armed (design review T1). A rise run after a fall run
stops at its first time point past the old condition, and a run with no stop of its own is cut by an old one.
``delete all`` removes them, and it also removes the ``.save`` list, after which ngspice saves every vector, so each
run sets its list again. The runner checks every run against the run list:

- a transient that ends before its stop time must have met its own stop, with the output past its stop level after
  its earliest stop time;
- a charge run, which has no stop, must reach its stop time;
- the plot must hold exactly the saved vectors and the time scale, counted from the lines of ``display``.

A run that fails one of these fails its cell with its name, and so does a status block that is missing, not closed
or holds a line that is neither a vector nor the analysis time. ``tests/test_runner.py`` runs a fall, a rise and a
charge run of ``pimro_inv`` in one process, which end at their own stops and stop time, and then the same runs with
``delete all`` taken out of the rise and the charge run and ``save`` out of a third. The rise run stops at the fall
run's condition with its output still low, the charge run is cut before its stop time, the run without a save list
holds every vector of the circuit, and all three fail by name. In run library-20261220T165219-29210 a run took 1.0
to 3.2 ms more than its analysis, averaged over the first or the last 100 runs of a process, with no growth along
the process. Stops that piled up had taken inv_1 from 29 ms to 95 ms per run over 1,500 runs (design review T1).

An altered device keeps its value into the next run. A run that shifts devices must therefore set every device that
an earlier run of its deck shifted, from its parse-time value plus its own shift, and the deck refuses a run that
does not. No characterisation run shifts devices yet. ``tests/test_three_state.py`` sets the two resistors of its
three-state stage in every run. Each such run prints back one altered value, and the runner fails the run when it
differs from the value asked for. ``reset`` would restore every instance parameter, so an ``alter`` placed before it
is lost without a message (design review R8, ``tests/test_spice.py``).

The leakage operating points lower ``gmin`` and ``reltol``, which then hold for the rest of the process, so they run
last and a deck refuses a transient after them.

Every point of the CI sample was compared between the former decks (``alterparam`` and ``reset`` before every run,
one process per kind, output and bench, run library-20261220T161706-16108 at commit a41a9ea) and the decks above
(run library-20261220T165219-29210):

.. list-table::
   :header-rows: 1

   * - quantity
     - points
     - largest difference
   * - delay, plain and disable benches
     - 3,294
     - none
   * - delay, enable bench
     - 486
     - 0.0019% (0.0012 ps)
   * - transition, plain bench
     - 2,808
     - none
   * - transition, enable bench
     - 486
     - 0.0050% (0.0018 ps)
   * - pin capacitance
     - 30
     - 0.034% (ebufn_2 TE_B fall at ss_100C_1v60)
   * - three-state pin capacitance
     - 6
     - 0.0036%
   * - leakage
     - 30
     - 0.0079%

The committed Liberty of xnor2_1 at tt_025C_1v80 and of ``pimro_inv`` at its three supplies came out the same from
the second run except for the run named in the first line, and signoff's rebuilt check of the monitor files passed.
Of the six committed hd files, run library-20261220T165815-31346 changed only ebufn_2, whose largest difference is
0.034% on ``fall_capacitance`` of TE_B. Two details of the decks matter at this level:

- The corners of the PWL vectors are written with every digit. With six digits the end of a ramp moved by parts in
  10\ :sup:`7`, and one transition of xnor2_1 moved by 0.094% (63.43 ps to 63.49 ps, run
  library-20261220T162615-20305).
- A fixture that is not in use is open at 1e18 Ohm. At 1e15 Ohm the two fixtures added 6.6 fW (0.22%) to the
  3.06 pW of ebufn_2 at A&!TE_B (tt) and moved an enable transition by 0.24% (31.94 ps to 31.87 ps at ff, run
  library-20261220T162615-20305). With every fixture at 1e18 Ohm, enable transitions still moved by up to 0.13%
  (run library-20261220T163044-23549), because the former enable bench had opened its switch to 1e15 Ohm. An enable
  run therefore opens its hold switch to 1e15 Ohm after the release, as before.

Stage sizing
------------

A length shift of a stage device must stay inside its model bin and clear of the kink at 0.150 um, where eta0 of the
nfet_01v8 bins reaches zero and the slope of delay against length changes. The largest shift is 4 global sigmas
(2 nm each) plus 3 sigmas of twice the nominal mismatch, because training reaches twice the nominal mismatch. The
nominal length mismatch is 2 nm at 0.65 um x 0.15 um, scaled with one over the square root of the gate area. The rule
and its constants are in ``pimro/sizing.py``, and ``check_length`` rejects a device whose range reaches an edge of its
length bin or the kink.

Both nfet_01v8 and pfet_01v8 have length bins with edges at 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 and 20.2 um, and width
bins with edges at 0.42, 0.55, 1, 3, 5 and 7 um. At 0.165 um the range allows 15 nm either side, so a device needs at
least 1.74 um of width. We draw ``pimro_inv`` with each width well inside its bin:

.. list-table::
   :header-rows: 1

   * - device
     - w (um)
     - l (um)
     - mismatch sigma (nm)
     - largest shift (nm)
     - length range (um)
     - margin each side (nm)
     - model bin (w, um)
   * - nfet_01v8
     - 4
     - 0.165
     - 0.769
     - 12.61
     - 0.15239 to 0.17761
     - 2.39
     - 3 to 5
   * - pfet_01v8
     - 12
     - 0.165
     - 0.444
     - 10.66
     - 0.15434 to 0.17566
     - 4.34
     - 7 to 1010

The width ratio of 3 keeps rise and fall delays close. In the committed Liberty (run library-20261221T034315-9864),
at a load of one input, cell_rise is 62.7 ps and cell_fall 50.7 ps at 1.80 V and an input transition of 0.134 ns, and
127.0 ps and 102.9 ps at 1.20 V and 0.136 ns.

``tests/test_stage_sizing.py`` reads every device size of ``stages/*.spice`` and, in one ngspice process at tt, 25 C and
1.80, 1.50 and 1.20 V, re-reads each device at both ends of its range and at its drawn length, each with steps of
1 nm. Every one of these reads into the same model bin, and the forward and backward slopes of its delay agree
within 10% of their mean, so each one-sided slope is within 5% of the central difference. When the test was written
the largest difference was 3.7% (nfet at the short end, 1.80 V). The central difference of the nfet fell from 0.164 ps/nm at the
short end to 0.091 ps/nm at the long end (1.80 V), so the delay is far from linear in length over the training range.

A control device of 0.65 um x 0.15 um, stepped by ``alter`` to 0.149 um and 0.151 um, shows the kink to the same test:

.. list-table::
   :header-rows: 1

   * - supply (V)
     - backward slope (ps/nm)
     - forward slope (ps/nm)
     - difference over mean
     - design review R7
   * - 1.80
     - 0.086
     - 0.046
     - -60%
     - 0.136, 0.077 (-55%)
   * - 1.50
     - 0.078
     - 0.036
     - -74%
     -
   * - 1.20
     - 0.066
     - 0.019
     - -111%
     - 0.21, 0.073 (-97%)

The eta0 warning is not a usable guard for shifted lengths. ngspice 45 prints it from the BSIM4 parameter check, which
``set ng_nomodcheck`` in the kit's spinit turns off. Without that setting the check skips a model card when it is the
card checked last, and a deck with a single device printed no warning after an ``alter`` of ``l`` to 0.149 um or
0.130 um. With the kit's spinit the control devices of the sizing test at 0.149 um (eta0 = -0.0028) print nothing,
and with the setting left out each of them prints "Eta0 = -0.00276075 is negative". The sizing test leaves the
setting out and requires exactly those warnings. Shifted lengths must therefore be checked against the range of
``pimro/sizing.py`` before a run.

Threshold mismatch
------------------

The kit draws threshold mismatch for each instance. Its ``tt_mm`` section sets ``MC_MM_SWITCH=1``, and the
nfet_01v8 and pfet_01v8 subcircuits of ``continuous/models_fet.spice`` then add
sw_mm_vth0_MODEL x AGAUSS(0,1,1) / sqrt(l w mult) to the ``delvto`` of their BSIM4 instance, with l and w in um. The
matching constants in ``continuous/models_global.spice`` are 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8.
In the nfet the term is part of ``swx_vth``, which the subcircuit multiplies by a geometry factor,
(0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999), so the nfet sigma at 4/0.165 is 1.53 times the constant over
sqrt(W L). The pfet term is not scaled. The oxide mismatch line of both subcircuits is commented out, so ``delvto``
is the only parameter drawn per instance.

ngspice 45 evaluates AGAUSS while it reads the netlist, once for every X instance that it expands, so each instance
gets its own draw. The draws come from one generator in netlist order, and ``.option seed=N`` in the deck sets its
seed. ``set rndseed=N`` in ``.spiceinit`` does not reach these draws, and two processes with it draw differently.
Both are tested on the two-instance deck ``tests/cases/agauss_draws.sp`` (``test_option_seed_fixes_the_draws`` and
``test_spiceinit_rndseed_does_not_fix_the_draws`` in ``tests/test_mismatch.py``). The same sizes, count and seed give
the same deck and so the same draws in any process, and ``run_batch`` needs no seed of its own.

``threshold_sigmas`` in ``pimro/mismatch.py`` places 200 instances of every requested size in one deck at ``tt_mm``
and 25 C. The nfets share a gate source and a drain source at 50 mV, the pfets share a gate at minus the same voltage
and a drain at -50 mV, and every instance has its own current-sense source. One DC sweep of the gate from 0 to 1.8 V
in 5 mV steps serves all of them. Each threshold is the magnitude that ``bias.threshold`` extrapolates from the
instance's own sweep, and the sigma is the sample standard deviation. The call fails with the file named when a sweep
is missing or garbled, when fewer thresholds than instances are read, when a threshold lies outside the sweep, and
when a sigma is not a number or below 10 uV. At ``tt``, without mismatch, the instances of a size read exactly the
same threshold, and ``test_corner_without_mismatch_fails`` requires the call to fail there. Every draw and threshold
is kept in ``thresholds.tsv`` of the run folder.

The extrapolated threshold moves by 0.87 to 0.99 of ``delvto`` over the stage sizes, least for the short pfets, and a
straight-line fit against the draw leaves less than 0.5% of its spread (``test_threshold_follows_the_draw``). The
measured sigma of every stage and generator device size is listed below with the kit's ``delvto`` sigma at that size.
Both come from ``test_every_stage_size_measured`` and ``test_sigma_against_kit_hand_calculation`` at seed 1, and
because the seed is fixed every run of the tests gives the same figures.

.. list-table::
   :header-rows: 1

   * - device
     - w (um)
     - l (um)
     - used as
     - measured sigma (mV)
     - kit delvto sigma (mV)
     - ratio
   * - nfet_01v8
     - 0.42
     - 0.75
     - XN, XR of pimro_ppass_inv
     - 12.22
     - 11.74
     - 1.041
   * - nfet_01v8
     - 1
     - 0.215
     - load switches
     - 14.99
     - 14.23
     - 1.054
   * - nfet_01v8
     - 2
     - 0.75
     - load capacitors
     - 3.29
     - 3.33
     - 0.987
   * - nfet_01v8
     - 3
     - 6
     - pull-down of pimro_vbn_gen
     - 0.75
     - 0.83
     - 0.903
   * - nfet_01v8
     - 4
     - 0.165
     - inverter, starving and NMOS pass devices
     - 6.53
     - 6.34
     - 1.030
   * - nfet_01v8
     - 20
     - 0.75
     - follower of pimro_vbn_gen
     - 0.98
     - 0.91
     - 1.071
   * - pfet_01v8
     - 0.42
     - 0.215
     - restorer of pimro_npass_inv
     - 16.33
     - 19.49
     - 0.838
   * - pfet_01v8
     - 1
     - 0.215
     - XP of pimro_npass_inv, load switches
     - 12.47
     - 12.63
     - 0.987
   * - pfet_01v8
     - 2
     - 0.75
     - load capacitors
     - 4.89
     - 4.78
     - 1.023
   * - pfet_01v8
     - 3
     - 6
     - pull-up of pimro_vbp_gen
     - 1.33
     - 1.38
     - 0.962
   * - pfet_01v8
     - 4
     - 0.165
     - starving device, pass device of pimro_ppass_inv
     - 6.49
     - 7.21
     - 0.900
   * - pfet_01v8
     - 8
     - 0.165
     - XP of pimro_ppass_inv
     - 4.48
     - 5.10
     - 0.879
   * - pfet_01v8
     - 12
     - 0.165
     - inverter pull-ups
     - 3.67
     - 4.16
     - 0.882
   * - pfet_01v8
     - 20
     - 0.75
     - follower of pimro_vbp_gen
     - 1.50
     - 1.51
     - 0.993

The test holds every ratio between 0.72 and 1.15, which is the slope bracket of 0.85 to 1.0 widened by three
sampling errors of a sigma from 200 instances (5% each). A halved or doubled sigma falls outside at every size, and so
would an nfet sigma that left out the geometry factor at 4/0.165.

The measurement of all 14 sizes (2,800 instances) took 13.3 s to load the models and read the netlist, against
4.5 s for a deck of 20 instances, and 46.0 s for the sweep.

Rules for parts not built yet
-----------------------------

Each of these stands in ``signoff/pending`` until it is built.

- Ring prediction is a gate at 10% for every stage, with no wider figure for any class. A configuration that misses is
  left out of the written library and listed by name with its measured error. A miss never stands on the pending list.
- hd devices are drawn at 0.150 um, so half of their length-mismatch draws would fall below the kink. Their length
  mismatch is applied as equivalent threshold and mobility shifts, fitted to netlists re-read at lengths above the
  kink. Both sigma methods (Monte Carlo and sensitivity-based) use the equivalent shifts, and one point is checked
  against a run of the netlist re-read at a length above the kink.
- Each ring has its own bias generator, whose mismatch moves every stage together. Stage and generator variance are
  fitted separately, by training with generator mismatch off and on. Only the stage part is scaled by 7/21 from the
  7-stage to the 21-stage ring, and the generator part is included when S is chosen.
- Charge and energy runs (pin capacitance, three-state pin capacitance, internal power) run without ``stop when``, and
  each kind is compared at one point with a second simulation.
- The LVF sigma of each compared point must lie within 4.6 / sqrt(2(n - 1)) of its own sensitivity-based sigma, with
  n = 200 samples at the compared points. The check is tested with halved and with doubled Monte Carlo sigmas, and
  both must fail.
- Stage lengths and areas are sized for 4 global sigmas plus the largest draw at twice the nominal mismatch, and both
  ends of the range are tested for every device before a stage is characterised (built for ``pimro_inv``).
