Design review findings
======================

Each finding of the design review, of the second review of the plan, of the review of the third turn, of the
review of the near-threshold change and of the review of the fourth turn needs a test or a run that covers it. A
finding whose part is not built yet names its row in ``signoff/pending``. The rules themselves are written in
``doc/method.rst``.

Built so far: the netlist reader, function recognition (with the pass-device cases of R1), arc enumeration with
three-state arcs, the six hd cells and ``pimro_inv`` characterised at their three corners each, NLDM tables, pin
capacitance, the enable and disable benches, three-state output capacitance, leakage per input vector, the Liberty
writer, the comparison with the shipped Liberty, the signoff scopes and the batch runner. The monitor stages and
the two bias generators, complementary in overdrive, are drawn in ``stages/`` (``doc/stages.rst``), and
``pimro configure`` settles every bias assignment of the stages at their three supplies, in windows that grow by
decades, and again at the extremes of the training range, and writes the candidate pool. The configurations are
wrapper cells (``pimro wrappers``) with VBN and VBP driven by one generator each, seven of them have Liberty at the
three supplies on grids of their own, and ``pimro rings`` checks 11-stage rings against the prediction from our own
tables.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 19 7 35 34

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - R1
     - A pass-stage input touches only a channel, so it is the input of no CCC.
     - high
     - An input pin on a channel and no gate is a driven source in the CCC that it joins.
     - ``tests/test_logic.py`` on the pass-device cases ``tests/cases/npass_inv.spice`` and ``ppass_inv.spice``. The
       drawn pass stages, restorers included, are recognised as Y = !A with A as their channel input:
       ``pimro read stages/pimro_npass_inv.spice --cell pimro_npass_inv`` shows this with NGATE at Vdd, and run
       configure-20261220T173857-5833 proposed and kept ``pimro_npass_inv_vdd`` and ``pimro_ppass_inv_vss``.
       ``pimro_npass_inv_vdd`` has Liberty at the three supplies (``liberty/monitor/``), and ``pimro_ppass_inv_vss`` is
       left out by its ring (R4).
   * - R2
     - Pass-device configurations are kept that cannot switch.
     - high
     - The switch model only proposes. ngspice settles each configuration at 1.80, 1.50 and 1.20 V, and only one that
       works at all three is kept. The inverter after a pass device is skewed towards the degraded level and has a
       level restorer, so that it trips at 1.20 V.
     - ``pimro configure``. Run configure-20261220T173857-5833, after the NMOS pass device was redrawn at 4/0.165 um,
       settled every proposal at the three supplies and at the extremes of its training range and kept 175 candidate
       pairs at each supply (``reports/configurations.md``, ``stages/configurations.toml``), and CI compares a new run
       with the committed file (``pimro configure --check``).
       ``tests/test_stages.py::test_switch_model_against_ngspice_at_1v80`` finds the two proposals that ngspice
       rejects at 1.80 V, the PMOS pass device at either generator level, and no other. NGATE at Vbn and at Vbp
       settle at 1.80 V at nominal and fail their training range there. The
       settle-limit tests of ``tests/test_configure.py`` take the DC readings just inside and just past the 10% limit
       on each side, and check that each transient edge starts beyond one of the 20% and 80% thresholds and reaches
       past the other.
   * - R3
     - Three-state arcs cannot be confirmed, and the disable sense came out inverted.
     - high
     - Enable bench with the output held at the opposite rail until the edge, disable bench under a resistive pull
       until the output has moved 10% of the supply, disable sense from the disabling edge, one point against
       signoff's arcs item.
     - ``tests/test_arcs.py`` reasons the senses of ebufn_2 out of its netlist, device by device, and checks the
       enumerated arcs against them. ``pimro confirm`` runs the enable and disable states on their benches. ``tests/test_three_state.py``
       tests the pull and hold checks and the 10% move just inside and just past their limits, and
       ``tests/test_three_state_second.py`` compares the disable delays with a second bench. signoff's arcs check
       passed every enable item at all three corners in run library-20261219T225021-13016, and the shipped-Liberty
       comparison (``pimro compare``) finds the same senses and timing types for ebufn_2.
   * - R4
     - The NMOS-pass ring was predicted 11% slow.
     - medium
     - Pass-stage rings are run as soon as the stages are drawn. The gate is 10% for every stage (S1), and a
       configuration that misses is left out and listed by name with its measured error.
     - ``pimro rings`` (``stages/rings.toml``, ``tests/test_rings.py``), which CI runs. The ring of the first
       drawing of ``pimro_npass_inv_vdd`` missed by +15.4% and that of ``pimro_ppass_inv_vss`` by +35.4% (run
       rings-20261220T165813-31324). The cause is the channel input (``doc/stages.rst``, Pass stages). The NMOS pass
       device was redrawn at 4/0.165 um, and its ring is now predicted -6.9% off (run rings-20261221T034457-9990).
       ``pimro_ppass_inv_vss`` is left out of the library and listed by name with its error in ``signoff/pending``.
   * - R5
     - A ring of wrapper cells held one bias generator per stage.
     - medium
     - Generators stay out of the stage cells, VBN and VBP are analog ports, and every ring, chain bench and virtual
       chip has one generator per ring.
     - ``pimro wrappers`` writes the wrapper cells with VBN and VBP as ports, and signoff and our benches drive each
       through the ``fixture`` of its ``[[cell]]`` entry by one generator
       (``tests/test_wrappers.py::test_bench_holds_one_generator_per_bias_port_in_use``, and the refusal of an entry
       that leaves VBN undriven). Each ring deck holds one generator per bias port in use
       (``tests/test_rings.py::test_one_generator_per_bias_port_for_each_ring``). The chips are not built yet
       (``pimro:chips``).
   * - R6
     - CI signed off corners that it never builds.
     - high
     - Scopes ``ci``, ``committed`` and ``full``, each an included ``signoff/NAME.$scope.toml``, and one Liberty file
       per cell and corner.
     - ``signoff/hd_cells.toml`` and ``signoff/monitor_stages.toml`` with their three scope files, run by
       ``.ci/run`` in the scopes that CI owns.
   * - R7
     - Length steps cross a slope kink at 0.150 um.
     - high
     - Stage devices are sized so that the whole length range stays inside one model bin and above the kink
       (``pimro/sizing.py``). The eta0 warning turned out not to be a usable guard (see ``doc/method.rst``), so shifted
       lengths are to be checked against that range before a run.
     - ``tests/test_stage_sizing.py``: model bin and forward and backward slopes at both ends of the range of every
       stage device, and a 0.65/0.15 control that shows the kink (backward 0.086, forward 0.046 ps/nm at 1.80 V).
       The check of shifted lengths is not built yet (``pimro:shifts``).
   * - R8
     - ``reset`` silently undoes every ``alter``.
     - high
     - The characterisation runs use no ``reset`` at all (see T1). A run that alters devices prints back one altered
       value, which the runner compares with the value asked for, and a deck refuses a run that leaves a device of an
       earlier run altered.
     - ``tests/test_spice.py``: read-back of one altered value per run, +50 mV on one xnor2_1 device moves the fall
       delay, and an ``alter`` placed before ``reset`` is flagged. ``tests/test_three_state.py`` sets two devices per
       run by ``alter`` and reads one back.
   * - R9
     - The CI sample took two to five times its budget.
     - high
     - The CI sample is sized by count from measured costs, and transients stop once the output has passed its last
       threshold.
     - The CI sample is xnor2_1 and ebufn_2 at all three hd corners and ``pimro_inv`` at its three supplies. The cost
       of one transient of each hd cell is in ``reports/library.md`` and ``doc/method.rst``. ``.ci/run`` on a clean
       clone of commit a67c125 with an empty HOME, pinned to two cores, passed in 749 s against 45 minutes.
   * - R10
     - Twenty instances of a 21-stage ring cannot meet the 15% target.
     - high
     - S is chosen from the mismatch floor, devices are drawn larger than the minimum, training covers plus and minus
       four sigmas, chips are truncated at three sigmas.
     - Not built yet (``pimro:chips``, ``pimro:estimate``). ``pimro_inv`` is drawn at 4 um and 12 um width.
   * - R11
     - A 200-sample fa_1 batch would need about 11 GB.
     - high
     - Each run saves only the measured nodes and ends with ``destroy all``.
     - ``tests/test_spice.py``: a batch of about 30 transients peaks lower in memory with ``destroy all`` than
       without. The memory of a 200-sample LVF batch is not measured yet (``pimro:lvf``).
   * - R12
     - The sigma agreement figure fails by chance or misses a factor of 2.
     - medium
     - Replaced by the per-point limit of S5.
     - Not built yet (``pimro:sigma_agreement``, ``pimro:sigma_agreement:per_point``).
   * - R13
     - Short-ring results were scaled wrongly to 21 stages.
     - medium
     - Polynomials are fitted to the period per stage, the mean of the relative shift is kept, and the stage variance
       is multiplied by 7/21 (S3).
     - Not built yet (``pimro:estimate``, ``pimro:estimate:generator_variance``).

Second review of the plan
-------------------------

The six cases were found by reading the plan, with no simulation, and each holds when read against the plan as it
was written. Of them, only the kink behind S2 and the length range of S6 were run here, in
``tests/test_stage_sizing.py``. The review gave no severities, so they are ours.

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 48

   * - id
     - case
     - severity
     - status
   * - S1
     - The plan let the pass-device class widen the ring-prediction gate to 20%, with its own miss as the reason, so
       an 11% miss would ship. Ring prediction stays a 10% gate for every stage, and a configuration that misses is
       left out of the library and listed by name with its measured error.
     - high
     - Not built yet. Rule in ``doc/method.rst``, row ``pimro:rings``.
   * - S2
     - hd devices are drawn at 0.150 um, so length mismatch puts about half of the nfet draws below the kink, every
       50-sample point of xnor2_1 would fail, and central differences straddle the kink. Length mismatch of such
       devices becomes equivalent threshold and mobility shifts fitted above the kink, in both sigma methods, with one
       point compared. The control of ``tests/test_stage_sizing.py`` shows the kink on a 0.65/0.15 nfet.
     - high
     - Not built yet. Rule in ``doc/method.rst``, row ``pimro:lvf:hd_length_mismatch``.
   * - S3
     - The generator of a ring is shared by all its stages, yet its variance was scaled by 7/21 with the stage part,
       which makes the modelled sigma too small and the choice of S too optimistic. The two parts are fitted
       separately, only the stage part is scaled, and the generator part enters the choice of S.
     - medium
     - Not built yet. Rule in ``doc/method.rst``, row ``pimro:estimate:generator_variance``.
   * - S4
     - ``stop when`` cut charge and energy runs short, and internal power had neither a definition nor a check.
     - medium
     - Applies now to pin capacitance and three-state output capacitance, which run without ``stop when`` over a
       window that covers the whole input ramp and the output settling (``decks/pincap.run``, ``decks/outcap.run``).
       Internal power is not built. Its definition is in ``doc/method.rst``, rows ``pimro:power:internal`` and
       ``pimro:power:internal_check``.
   * - S5
     - A class-wide sigma figure passes a halved Monte Carlo sigma at every point below about 93% of the class
       maximum. Each point is held to 4.6 / sqrt(2(n - 1)) of its own sensitivity-based sigma with 200 samples, and
       the check is tested with halved and doubled values.
     - high
     - Not built yet. Rule in ``doc/method.rst``, row ``pimro:sigma_agreement:per_point``.
   * - S6
     - The length rule left out the doubled mismatch of training, which needs about 19 nm below a 0.65/0.165 device.
       Lengths and areas are sized for 4 global sigmas plus the largest draw at twice the nominal mismatch, and both
       ends of the range are tested for every device.
     - high
     - Applies now to ``pimro_inv`` (``pimro/sizing.py``, ``tests/test_stage_sizing.py``).

Review of the third turn
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 48

   * - id
     - finding
     - severity
     - status
   * - T1
     - Without ``reset`` between runs, ``stop`` conditions pile up and ``delete all`` also clears the ``.save`` list.
       Each run deletes its stops, sets its own ``save`` list and prints its last time point and vector count, which
       the runner checks.
     - high
     - Fixed in ``pimro/characterise.py`` and ``pimro/spice.py``. Each run sets its sources, loads and fixtures by
       ``alter``, starts with ``delete all`` and its own ``save``, and prints its last time point, output level and
       vector count. The runner fails a run that ended before its own stop or stop time, or whose plot holds other
       vectors than its save list. ``tests/test_runner.py`` runs fall, rise and no-stop runs in one process, and the
       same with the deletion or the save list taken out of one run each, which fail.
   * - T2
     - A rule by terminal type or count cannot tell a ground pin from a pass stage's channel input. Every port gets
       a declared role, from the kit's LEF, a stage data file or the options of ``pimro read``.
     - high
     - Fixed in ``pimro/roles.py``. Supplies of hd cells are the pins that the kit's LEF marks ``USE POWER`` or
       ``USE GROUND``, our stages declare the role of every port in ``stages/ports.toml``, ``pimro read``
       takes ``--supply``, ``--bias`` and ``--signal``, and ``pimro characterise`` takes ``--supply`` and
       ``--signal`` (a cell with bias pins is refused there until its wrapper cell ties them). A port on a channel alone that
       is not declared stops recognition with its name. Tests: ``tests/test_roles.py`` (LEF, stage file, types
       from the devices), ``tests/test_cli.py`` (a NAND with VDD and VSS characterised and read by OpenSTA and
       Yosys, an undeclared channel input, a declared one).
   * - T3
     - The switch model called a pass device with a level restorer sequential or dropped it. Fights are decided by
       ratioed strengths from W/L, and initial states that still disagree go to an ngspice DC sweep up and down.
     - high
     - Fixed in ``pimro/logic.py`` and ``pimro/sweep.py``. Loops are relaxed from X to a fixed point, fights of
       strong drives are decided at a W/L ratio of 4 (pfets over a mobility ratio of 4.36), and what stays X is
       settled by a slow ngspice transient that takes each input away and back, because ``.dc`` did not hold the
       state of ``tests/cases/nor_latch.spice`` (Method notes, Pass logic and fights). The restorer of
       ``pimro_ppass_inv`` has about a tenth of its pass device's strength and that of the redrawn
       ``pimro_npass_inv`` about a fiftieth, and both stages are recognised as Y = !A with the pass gate at its full
       level (run configure-20261220T173857-5833).
       Tests: ``tests/test_logic.py`` (the T3 stage with its restorer recognised as Y = !A with no ngspice run,
       fights just past and just inside the ratio in both orders, series and parallel pulls, a transmission-gate mux
       and XOR, the latch rejected through ngspice, both constants measured again in ngspice, and
       ``test_dc_sweep_loses_the_latch_state`` for the reason the sweep was replaced), and
       ``tests/test_configure.py::test_weak_pass_device_leaves_the_restorer_fight_undecided`` (``pimro_ppass_inv``
       left undecided with its pass device at Vbn) and
       ``tests/test_configure.py::test_nmos_pass_device_outweighs_its_restorer_at_a_generator_level`` (the redrawn
       NMOS pass device decides its fight at Vbn and Vbp). A fight
       between a pull-up and a pull-down is also a static path from supply to ground, which fails recognition of a
       netlist of the user's own unless it is read with ``--ratioed``, when ngspice settles it whatever the ratio
       gave (Method notes, Static paths; ``tests/test_static.py``). A restorer that fights an input is no such path.
   * - T4
     - The generator's mismatch is not averaged over the ring, so the floor of the estimate missed 5% by far.
       Generator devices have at least 21 times the gate area of the stage device whose current they set.
     - high
     - Applies now to ``pimro_vbn_gen`` and ``pimro_vbp_gen``, whose devices have 15 and 18 um\ :sup:`2` and 17.1
       and 14.4 um\ :sup:`2` of gate area against 21 times the 0.66 um\ :sup:`2` of the largest bias-gated stage device
       (``tests/test_stages.py::test_generator_devices_outweigh_every_bias_gated_device``, ``doc/stages.rst``). The
       choice of S from the measured generator variance is not built yet (``pimro:estimate:generator_variance``).
   * - T5
     - Energy runs without an early stop were in no budget. They stop once the input ramp is over and the output has
       settled within 1% of its rail, the full grid runs only in ``make library``, and CI takes one point per arc.
     - medium
     - Not built yet (``pimro:power:internal``).

Review of the near-threshold change
-----------------------------------

The review found that the slow stages, which the configuration step now keeps, break the characterisation's time
step and slew grid, that a candidate can stop inverting inside its training range, and that fixed settling steps are
slow. Its text gives U4 as minor and no severity for the others, so those are ours.

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 48

   * - id
     - finding
     - severity
     - status
   * - U1
     - A characterisation step tied to a 10 ps ramp follows a 64 us edge with about 10\ :sup:`8` time points, and
       confirmation stops before the edge. The expected delay and edge of each configuration and supply come from
       its settle transient, and the step is tied to the ramp while it lasts and to that edge after it.
     - high
     - Fixed in ``pimro/characterise.py`` and ``pimro/flow.py``. A monitor run takes its expected delay and edge from
       the settle transient of its configuration and supply (``stages/configurations.toml``), scaled by load from
       one measured input. Its largest step is the longer of the input ramp and that edge over 20, because the pwl
       corners are breakpoints at which ngspice cuts its step, so a short ramp is still resolved. Each configuration
       is confirmed at every supply against 20 of its own expected delays. At the slowest configuration at 1.20 V
       the rule gave 180 time points against 364,063 for a step a tenth of the ramp's, within 0.032% in delay and
       0.020% in transition, and at every grid corner of 17 configurations and supplies a ten times finer step moved
       nothing by more than 0.478% (run monitor-grid-20261220T175318-6920, ``reports/monitor_grid.md``).
       ``tests/test_monitor_grid.py``: ``test_near_threshold_point_agrees_with_a_ten_times_finer_step``, the step
       rule at a slow and a fast point and just either side of an edge as long as the ramp, and
       ``test_monitor_confirm_is_bounded_by_its_own_settle_delay``. The rings take the step of the slower edge too
       (``pimro/rings.py``).
   * - U2
     - The hd slew grid ends far below the transitions of slow stages, so OpenSTA extrapolates off the table in ring
       prediction. Each configuration gets its own grid at each supply, from its settle transient.
     - high
     - Fixed in ``pimro/characterise.py`` (``stage_grid``) and ``pimro/flow.py`` (``monitor_grids``). The pin
       capacitance of A is measured first, then the transition at eight loads, and the grid runs from one input (the
       lesser edge) to eight in load and from a tenth of the faster one-load transition to twice the slower
       eight-load transition in slew, neighbours at most 1.5 apart, a ratio chosen from the interpolation error
       between points (``reports/monitor_grid.md``). ``tests/test_monitor_grid.py`` checks grids against figures
       worked out in the test (both ends, both orders of the edges, the lesser capacitance) and fails a missing,
       absent or garbled settle timing. Slew indices reach at least 1.5 ns, and each cell declares its last index as
       ``max_transition``; the signoff bench ``max_transition`` (``pimro point``) holds ``pimro_inv`` there at every
       supply, and ``tests/test_liberty.py`` checks every committed file.
       The near-threshold ring of ``pimro_starved_inv_bp_vdd`` is checked at all three supplies, within 6.4% (run
       rings-20261221T034457-9990). In the full scope, 19 delay items of 17 custom-stage configurations whose
       delay changes sign under a slow input miss signoff's allowance (run library-20261221T034555-10108,
       ``reports/monitor_library.md``, ``pimro:full_scope``).
   * - U3
     - A candidate that settles at nominal stops inverting inside the training range. Every candidate is settled again
       at the extremes of its range, and a pair that fails is dropped with the extreme named.
     - high
     - Fixed in ``pimro/configure.py`` and ``pimro/extremes.py``: 16 extremes per pair (each global parameter at plus
       and minus four sigmas, with the devices that hold one output level at three sigmas of twice their tt_mm
       mismatch, weakened), judged by the 10% rail rule on a DC sweep (``doc/stages.rst``, Training range).
       ``tests/test_configure.py::test_pair_that_fails_one_extreme_is_dropped_with_it_named`` drops a ratioed case at
       exactly one extreme and passes the opposite sign, and
       ``tests/test_stages.py::test_near_threshold_stage_kept_and_pass_gate_at_vbn_dropped_at_1v20`` keeps INVN at Vbn
       at 1.20 V through every extreme. With the complementary generators, no candidate of run
       configure-20261220T110127-16142 fails at an extreme, and the nearer DC level of every candidate stays within
       1 mV of its rail there (the report's least margins). The transient windows are not run at the extremes
       (``pimro:configure:extremes_transient``).
   * - U4
     - A fixed 1 ns step made a 200 us settling window take 21.8 s. Each window has a largest step of a thousandth of
       its length.
     - low
     - Fixed in ``pimro/configure.py`` (``WINDOWS``, ``STEPS``), tested by
       ``tests/test_configure.py::test_windows_grow_by_decades_with_a_thousandth_step``. In run
       configure-20261220T110127-16142 the slowest candidate crossed in the 2 us window, and the settling of all 537
       proposed pairs took 269 s of ngspice time, 49 s of it loading the models.

Review of the fourth turn
-------------------------

Only V2 of this review is entered here so far. V1, V3, V4 and V5 are not. The review gives V2 no severity, so that one
is ours.

.. list-table::
   :header-rows: 1
   :widths: 5 40 7 48

   * - id
     - finding
     - severity
     - status
   * - V2
     - Stage families that miss the ring gate stay out, with no route to a model.
     - medium
     - Plain stages take their own ring edge and the charge to the delay threshold (``tests/test_stage_edge.py``).
       Every ring passes (run rings-20261221T091331-2816).
