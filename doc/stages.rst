Monitor stages
==============

A monitor stage is one stage of a ring oscillator. Our stages follow the ring components of Table 1 of "Extracting
Device-Parameter Variations with RO-Based Sensors" (Shinkai, Hashimoto and Onoye, section 4.1 and the Appendix),
drawn on sky130_fd_pr devices with sizes of our own. The netlists are in ``stages/``, one subcircuit per file.

Every stage inverts, and it is cut at a full-swing node. A pass device passes a degraded level, so a pass stage
begins at the pass device's channel and ends at the inverter output behind it, and the degraded level stays inside.
Both A and Y then swing rail to rail, every Liberty pin is an ordinary digital pin, and a ring made of these cells
is the same circuit as the ring on the die.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - stage
     - component in Table 1 of the paper
     - bias pins
   * - ``pimro_inv``
     - RO#1, normal inverter
     - none
   * - ``pimro_npass_inv``
     - RO#2, inverter followed by an NMOS transistor
     - NGATE
   * - ``pimro_ppass_inv``
     - RO#3, inverter followed by a PMOS transistor
     - PGATE
   * - ``pimro_cmos_load_inv``
     - RO#4, inverter followed by CMOS-controlled loads
     - CAPN, CAPP
   * - ``pimro_starved_inv``
     - RO#6, current-starved inverter followed by a PMOS-controlled load
     - INVN, CAPP
   * - ``pimro_custom_inv``
     - RO#8, customised inverter
     - INVN, INVP, CAPN, CAPP

RO#5 differs from RO#4 only in its sizes, and RO#7 is the complement of RO#6. Neither has a stage of its own.

Every device length keeps its whole shift range inside one model bin and above the kink at 0.150 um
(``pimro/sizing.py``, Method notes). ``tests/test_stage_sizing.py`` checks the rule and compares forward and
backward delay slopes at both ends of the length range of every device size in ``stages/``. Devices of 0.5 um and
longer switch slowly at 1.20 V, so they run in a deck of their own with every time stretched. Devices whose gate is
a bias pin are kept small, because the generator devices must outweigh them in area (see Bias generators).

Port roles
----------

``stages/ports.toml`` declares the role of every port of the stages and generators. Bias pins are listed in the
order in which a configuration name gives their levels.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - role
     - meaning
   * - ``supply``
     - A rail, with its type: ``power``, ``ground``, ``nwell`` or ``pwell``.
   * - ``input``
     - Signal input on the gates of the first inverter.
   * - ``channel_input``
     - Signal input on the channel of a pass device, which reaches no gate.
   * - ``bias``
     - Gate of a pass, starving or load switch device, set to Vdd, Vss, Vbn or Vbp by the configuration.
   * - ``output``
     - Signal output.
   * - ``bias_output``
     - Output of a bias generator.

Every stage has the supplies VPWR (``power``), VGND (``ground``), VPB (``nwell``) and VNB (``pwell``). The port
tables below leave them out.

Stages
------

pimro_inv
~~~~~~~~~

The plain inverter is the reference stage.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - pin
     - role
   * - A
     - input
   * - Y
     - output

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 8 60

   * - instance
     - type
     - W (um)
     - L (um)
     - purpose
   * - XN
     - nfet
     - 4
     - 0.165
     - Pull-down.
   * - XP
     - pfet
     - 12
     - 0.165
     - Pull-up.

pimro_npass_inv
~~~~~~~~~~~~~~~

A reaches the inverter input N1 through an NMOS pass device gated by NGATE. At 1.20 V an NMOS pass device lifts N1
to well under half the supply (design review R2 and T3). The inverter is therefore skewed low to trip on the degraded
high level, and a PMOS restorer gated by Y pulls N1 to VPWR once Y has fallen.

The pass device has the size of the inverter pull-down. The paper's Appendix makes the pass device of RO#2 smaller
than the inverter devices, so that its own variation sets most of the stage delay, and our first drawing did so
with a 1/0.215 um device. Its ring then ran 15% off the prediction from its own tables, and the 4/0.165 um device
brings the ring within the gate at the cost of part of the pass device's own sensitivity (Rings, Pass stages).

The restorer has about a fiftieth of the pass device's strength, counting a pfet's W/L divided by the mobility ratio
of the switch model (Method notes, Pass logic and fights). The pass device wins the fight when A falls, and the ratio
is well past the four times that the switch model needs to decide the fight from W/L. With NGATE at a generator
level at 1.80 V the pass device keeps 17% of its drive at Vbn and 10% at Vbp, still 9.4 and 5.3 times the restorer,
so the switch model decides both fights
(``tests/test_configure.py::test_nmos_pass_device_outweighs_its_restorer_at_a_generator_level``).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - pin
     - role
   * - A
     - channel input
   * - NGATE
     - bias
   * - Y
     - output

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 8 60

   * - instance
     - type
     - W (um)
     - L (um)
     - purpose
   * - XPASS
     - nfet
     - 4
     - 0.165
     - Pass device from A to N1, gated by NGATE.
   * - XN
     - nfet
     - 4
     - 0.165
     - Inverter pull-down, strong.
   * - XP
     - pfet
     - 1
     - 0.215
     - Inverter pull-up, weak.
   * - XR
     - pfet
     - 0.42
     - 0.215
     - Level restorer from VPWR to N1, gated by Y.

pimro_ppass_inv
~~~~~~~~~~~~~~~

This is the complement of ``pimro_npass_inv``. A PMOS pass device gated by PGATE passes a degraded low level, the
inverter is skewed high with a weak, long nfet, and an NMOS restorer gated by Y pulls N1 to VGND once Y has risen.
The restorer has about a tenth of the pass device's strength.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - pin
     - role
   * - A
     - channel input
   * - PGATE
     - bias
   * - Y
     - output

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 8 60

   * - instance
     - type
     - W (um)
     - L (um)
     - purpose
   * - XPASS
     - pfet
     - 4
     - 0.165
     - Pass device from A to N1, gated by PGATE.
   * - XP
     - pfet
     - 8
     - 0.165
     - Inverter pull-up, strong.
   * - XN
     - nfet
     - 0.42
     - 0.75
     - Inverter pull-down, weak.
   * - XR
     - nfet
     - 0.42
     - 0.75
     - Level restorer from VGND to N1, gated by Y.

pimro_cmos_load_inv
~~~~~~~~~~~~~~~~~~~

The inverter of ``pimro_inv`` drives two switched MOS capacitors. An NMOS switch on CAPN connects Y to an nfet
capacitor on VGND, and a PMOS switch on CAPP connects Y to a pfet capacitor on VPWR. The paper's Appendix explains the
intent for RO#4: when Vthn rises the inverter slows down, but the load seen through the NMOS switch shrinks as the
switch's resistance rises, so the two cancel and the stage leans towards length. The same argument applies to Vthp
and the PMOS load.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - pin
     - role
   * - A
     - input
   * - CAPN
     - bias
   * - CAPP
     - bias
   * - Y
     - output

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 8 60

   * - instance
     - type
     - W (um)
     - L (um)
     - purpose
   * - XN
     - nfet
     - 4
     - 0.165
     - Inverter pull-down.
   * - XP
     - pfet
     - 12
     - 0.165
     - Inverter pull-up.
   * - XSN
     - nfet
     - 1
     - 0.215
     - Load switch from Y to CN, gated by CAPN.
   * - XCN
     - nfet
     - 2
     - 0.75
     - Load capacitor, gate on CN, source, drain and body on VGND.
   * - XSP
     - pfet
     - 1
     - 0.215
     - Load switch from Y to CP, gated by CAPP.
   * - XCP
     - pfet
     - 2
     - 0.75
     - Load capacitor, gate on CP, source, drain and body on VPWR.

pimro_starved_inv
~~~~~~~~~~~~~~~~~

A starving nfet on INVN sits in series below the inverter pull-down, and Y carries the PMOS-switched load of
``pimro_cmos_load_inv``. With the PMOS load and the Vbn generator, the paper's RO#6 mitigates length and Vthp
variation and gains sensitivity to Vthn.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - pin
     - role
   * - A
     - input
   * - INVN
     - bias
   * - CAPP
     - bias
   * - Y
     - output

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 8 60

   * - instance
     - type
     - W (um)
     - L (um)
     - purpose
   * - XP
     - pfet
     - 12
     - 0.165
     - Inverter pull-up.
   * - XN
     - nfet
     - 4
     - 0.165
     - Inverter pull-down, to NS.
   * - XSTARVE
     - nfet
     - 4
     - 0.165
     - Starving device from NS to VGND, gated by INVN.
   * - XSP
     - pfet
     - 1
     - 0.215
     - Load switch from Y to CP, gated by CAPP.
   * - XCP
     - pfet
     - 2
     - 0.75
     - Load capacitor on VPWR.

pimro_custom_inv
~~~~~~~~~~~~~~~~

RO#8 starves the inverter on both sides and carries both switched loads. Its bias pins follow the paper's order
(INVN, INVP, CAPN, CAPP), which is also the order of the levels in a configuration name.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - pin
     - role
   * - A
     - input
   * - INVN, INVP, CAPN, CAPP
     - bias
   * - Y
     - output

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 8 60

   * - instance
     - type
     - W (um)
     - L (um)
     - purpose
   * - XSTARVEP
     - pfet
     - 4
     - 0.165
     - Starving device from VPWR to PS, gated by INVP.
   * - XP
     - pfet
     - 12
     - 0.165
     - Inverter pull-up, from PS.
   * - XN
     - nfet
     - 4
     - 0.165
     - Inverter pull-down, to NS.
   * - XSTARVEN
     - nfet
     - 4
     - 0.165
     - Starving device from NS to VGND, gated by INVN.
   * - XSN, XCN
     - nfet
     - 1, 2
     - 0.215, 0.75
     - NMOS-switched load on CAPN, as in ``pimro_cmos_load_inv``.
   * - XSP, XCP
     - pfet
     - 1, 2
     - 0.215, 0.75
     - PMOS-switched load on CAPP, as in ``pimro_cmos_load_inv``.

Bias generators
---------------

The paper's Vbn generator gives a level that falls as Vthn rises and depends little on Ln. Ours is an nfet follower
from VPWR over a weak nfet pull-down gated by VPWR, so a higher threshold in the follower lowers VBN. ``pimro_vbp_gen``
is the complement, a pfet follower from VGND over a weak pfet pull-up gated by VGND, and VBP rises as the pfet
threshold magnitude rises. The generators are cells of their own and are not placed inside a stage, because a ring
has one generator for all its stages (design review R5).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - pin
     - ``pimro_vbn_gen``
     - ``pimro_vbp_gen``
   * - VBN
     - bias output
     -
   * - VBP
     -
     - bias output
   * - VPWR
     - supply, power
     - supply, power
   * - VGND
     - supply, ground
     - supply, ground
   * - VNB
     - supply, pwell
     -
   * - VPB
     -
     - supply, nwell

The two generators must be complementary in overdrive. At each supply, the overdrive of a starving nfet gated at
Vbn (Vbn - Vthn) and that of a starving pfet gated at Vbp ((Vdd - Vbp) - \|Vthp\|) must agree within 50 mV. The
thresholds are those of the starving devices themselves (nfet_01v8 4/0.165 for ``XSTARVE`` and ``XSTARVEN``,
pfet_01v8 4/0.165 for ``XSTARVEP``, named in ``STARVING`` of ``pimro/bias.py``). Each is extrapolated from the
largest transconductance at \|Vds\| 50 mV, with source and body at their rails. The Vbn generator sets the levels,
because near-threshold bias is what makes a starved stage sensitive. Its overdrive is +0.19 V at 1.80 V and below
threshold at 1.50 and 1.20 V, and the Vbp generator is sized to match it.

.. list-table::
   :header-rows: 1
   :widths: 20 10 8 8 54

   * - instance
     - type
     - W (um)
     - L (um)
     - purpose
   * - ``pimro_vbn_gen`` XFOLLOW
     - nfet
     - 20
     - 0.75
     - Follower, gate and drain on VPWR, source on VBN.
   * - ``pimro_vbn_gen`` XPULL
     - nfet
     - 3
     - 6
     - Weak pull-down from VBN to VGND, gated by VPWR.
   * - ``pimro_vbp_gen`` XFOLLOW
     - pfet
     - 90
     - 0.19
     - Follower, gate and drain on VGND, source on VBP.
   * - ``pimro_vbp_gen`` XPULL
     - pfet
     - 1.2
     - 12
     - Weak pull-up from VPWR to VBP, gated by VGND.

Both devices of ``pimro_vbn_gen`` are long, so a length shift moves both currents alike and VBN depends little on
it. The pfet generator cannot copy these sizes. Its first version had the sizes of ``pimro_vbn_gen`` and gave a VBP of
1.211 V at 1.80 V (run configure-20261220T054130-13489). Against the thresholds below, that left the starving pfet
0.23 V under its threshold while the nfet at Vbn was 0.19 V over its own. A long pfet's threshold sits well above
that of the 0.165 um starving pfet, and the follower's source is also about 1 V below its well at 1.80 V. We
therefore sized the pfet generator as follows:

- The follower is short and wide, so that it runs in weak inversion with a threshold close to the starving pfet's.
  In a sizing sweep that was not kept, with pull-ups of at most 12 um, the largest overdrive difference over the three
  supplies was 24 mV with a 0.19 um follower, 41 mV at 0.20 um and 73 mV at 0.22 um, and 27 mV at 0.165 um in the
  bin below. At 0.19 um the follower's length range still clears the lower edge of the 0.18 to 0.25 um bin
  (``pimro/sizing.py``).
- The pull-up is long and narrow. A weaker one would bring the two overdrives a little closer, but the delay-slope
  bench of ``tests/test_stage_sizing.py`` must switch every device size of ``stages/`` at 1.20 V within its
  stretched window, which leaves 138 ns after the input edge. In a run of that bench's inverter that was not kept, a
  1.2/12 um pfet took 103 ns and a 0.75/19 um pfet 178 ns.

The short follower has a cost. VBP now follows the pfet length, where VBN does not. In run
configure-20261220T110127-16142, every pfet 8 nm longer raised VBP at 1.80 V from 0.818 V to 0.837 V, while every
nfet 8 nm longer moved VBN by less than 1 mV (the generator levels of ``reports/configurations.md``). In a run that
was not kept, the same shift on the starving pfet raised its threshold magnitude by 11.4 mV, so the pfet overdrive
at Vbp falls by about 30 mV for that shift, against 12 mV with the first generator.

Run configure-20261220T110127-16142 (tt, 25 C) measured thresholds of 0.711 V (nfet) and 0.816 V (pfet) and these
levels:

.. list-table::
   :header-rows: 1

   * - supply
     - Vbn
     - Vbp
     - nfet overdrive at Vbn
     - pfet overdrive at Vbp
     - difference
   * - 1.80 V
     - 0.901 V
     - 0.818 V
     - +0.190 V
     - +0.166 V
     - +24 mV
   * - 1.50 V
     - 0.673 V
     - 0.737 V
     - -0.038 V
     - -0.053 V
     - +15 mV
   * - 1.20 V
     - 0.454 V
     - 0.618 V
     - -0.258 V
     - -0.235 V
     - -23 mV

``tests/test_stages.py`` holds these figures as follows:

- ``test_generators_are_complementary_at_every_supply`` measures the three supplies again and fails when the
  overdrives differ by more than 50 mV at any of them (``check_complementary`` in ``pimro/bias.py``).
- ``test_generator_level_at_1v80_from_its_device_currents`` holds VBN and VBP at 1.80 V within 1% of the level at
  which the currents of the two devices, each simulated alone, are equal.
- ``test_thresholds_against_a_finer_sweep_reduced_in_ngspice`` holds both thresholds within 5 mV of the same
  extrapolation on a 1 mV sweep, reduced by ngspice's ``deriv``, and
  ``test_overdrive_at_1v80_from_the_devices_alone`` holds both overdrives within 5 mV of those two figures combined.
- ``test_generator_levels_follow_their_thresholds_at_1v80`` raises the threshold magnitude of both devices of each
  generator by 20 mV (``delvto``). VBN must fall and VBP rise, each by more than half the shift and less than the
  whole of it. They moved by 15.0 and 13.9 mV.

A generator's mismatch is not averaged over the 21 stages of a ring, so every generator device has at least 21
times the gate area of the largest stage device whose gate is a bias pin (design review T4). That device is 0.66
um\ :sup:`2` (the starving devices and the pass devices of both pass stages), and the generator devices have 15 and
18 um\ :sup:`2` (``pimro_vbn_gen``) and 17.1 and 14.4 um\ :sup:`2` (``pimro_vbp_gen``) against the 13.9 um\ :sup:`2`
needed (``tests/test_stages.py::test_generator_devices_outweigh_every_bias_gated_device``).

Configurations
--------------

Each bias pin can be set to Vdd, Vss, Vbn or Vbp, so a stage with k bias pins has 4\ :sup:`k` assignments.
``pimro configure`` (``pimro/configure.py``) judges every assignment with the switch model, settles every proposal in
ngspice at 1.80, 1.50 and 1.20 V, and settles every pair that works there again at the extremes of its training
range. Each (assignment, supply) pair that passes all three steps is a candidate monitor at that supply, and an
assignment that is a candidate at all three supplies goes into the Liberty library, because signoff judges every
cell of a library at every corner.

In the switch model a device whose gate sits at Vbn or Vbp always conducts. Past the threshold of its type its
strength in a fight is its overdrive over that of a full gate. Below the threshold it drives weakly, so it sets a
node that nothing else drives and loses every fight (``_analog_scale`` in ``pimro/logic.py``). A starving device
under its threshold still switches its stage, only slowly, so it is never a reason to drop an assignment. The switch
model drops only what no level can rescue:

- an output that the input cannot reach, because a bias pin at a rail holds off every channel from the input
  (NGATE at Vss, PGATE at Vdd; ``input_reaches`` in ``pimro/logic.py``);
- an output that floats at some input (INVN at Vss, INVP at Vdd);
- an output that does not depend on the input.

An output that a fight or a loop leaves at X is proposed, and ngspice decides it. This is how the pass devices at a
generator level reach ngspice.

Settling
~~~~~~~~

Every proposal is settled in ngspice with one bench per supply in one deck (``decks/settle.*``), each stage loaded
by a copy of itself, and without ``reset`` between assignments. One process serves up to 48 assignments of a stage.
At each supply a DC sweep of A must bring Y within 10% of each rail, and after each edge of A, Y must cross 20%, 50%
and 80% of the supply.

Near-threshold stages switch in tens of picoseconds to tens of microseconds per edge, so the transient runs in
windows that grow by decades from 200 ns to 2 ms, five in all. The input rises 1 ns into the window and falls one
window later, and each window has a largest time step of a thousandth of its length. The deck moves on to the next
window only while some bench has neither crossed on both edges nor failed its DC rule, so most assignments need one
window. A bench keeps the first window in which it crossed, with its delays (input 50% to output 50%) and output edges
(20% to 80%) at that window's step. ``stages/configurations.toml`` holds these for every candidate, and the stage
library takes its grids and time steps from them. A pair that has not crossed by the end of the 2 ms window is
dropped with its levels.

Training range
~~~~~~~~~~~~~~

Training draws global shifts up to four sigmas and mismatch up to twice its nominal sigma, so a pair must still be an
inverter there (design review U3). Every pair that settles is settled again at 16 extremes. Each extreme is one
global parameter at plus or minus four sigmas (80 mV on Vthn or Vthp, 8 nm on Ln or Lp) on every device of its type
in the stage, its load and both generators. On top of it, the devices that hold one output level take three sigmas
of twice their nominal mismatch in the weakening direction, that is, threshold magnitude and length both up. Each of
the two levels is weakened in turn, because weakening the devices of both levels together would also weaken the
leakage that the held level fights.

The devices that hold a level are found from the netlist (``current_devices`` in ``pimro/extremes.py``). A device on
a channel path from Y to VPWR holds Y high and one to VGND holds it low, and a device to a channel input holds both.
The paths of each internal net that gates such a device are followed in turn with the sense that the gate has
through it, which finds the pass device and the restorer of a pass stage. Load switches, whose far node reaches no
rail, are left out.

.. list-table::
   :header-rows: 1

   * - stage
     - holds Y high
     - holds Y low
   * - ``pimro_inv``, ``pimro_cmos_load_inv``
     - XP
     - XN
   * - ``pimro_starved_inv``
     - XP
     - XN, XSTARVE
   * - ``pimro_custom_inv``
     - XP, XSTARVEP
     - XN, XSTARVEN
   * - ``pimro_npass_inv``
     - XP, XPASS
     - XN, XPASS, XR
   * - ``pimro_ppass_inv``
     - XP, XPASS, XR
     - XN, XPASS

A threshold shift is a DC source in series with the gate, with the gate of an nfet lower and that of a pfet higher
by the shift. A length shift is written into a shifted copy of the stage netlist, and every shifted length is checked
against the range of ``pimro/sizing.py`` before the run, because the kit's spinit hides the eta0 warning. The
nominal threshold mismatch sigma of each device comes from the kit's ``tt_mm`` draws (``pimro/mismatch.py``, Method
notes, Threshold mismatch), and the length mismatch sigma from ``pimro/sizing.py``. The generator levels at each
global shift come from one operating point of both generators per supply, with the generators shifted too. The
generators take no mismatch, because their devices have at least 21 times the area of the stage devices whose
current they set. At every extreme the DC sweep of A must meet the same 10% rail rule, and a pair that fails at any
extreme is dropped with the extreme named. The transient windows are not run at the extremes. At the measured cost
of the settling runs they would take about 3,400 s of ngspice time per run of ``pimro configure``, which CI cannot
afford, so this part stands in ``signoff/pending`` as ``pimro:configure:extremes_transient``.

``tests/test_configure.py::test_pair_that_fails_one_extreme_is_dropped_with_it_named`` settles a ratioed case
(``tests/cases/ratioed_inv.spice``) that passes at nominal and at 15 extremes, and fails only with the nfet threshold
four sigmas up and its low side weakened. The same shift four sigmas down passes.

The 48 benches of one assignment (16 extremes at three supplies) are solved together in one run of the deck. When
ngspice cannot solve a run, for example when every gmin and source stepping method fails at a point of the DC sweep,
the assignment is dropped at every supply where it settled, with the first failure line of its run as the reason.
The other assignments of the batch are then settled again without it in a second process (folder
``without_failed``). The cost line of the report counts the pairs read and the processes that gave them, so the
failed process is left out. A failure that names no run, or every run of the batch, still stops the step, because it
more likely comes from the deck than from the assignments. ``tests/test_configure.py`` covers a failed first and last
run, a failure past the lines that the runner shows, and failures that name no run, an unknown run or every run.

Results
~~~~~~~

Run configure-20261220T110127-16142 measured the levels of the Bias generators section and kept 175 candidate pairs at
each supply, against 91 configurations that the switch model of the first generators and a 200 ns window had kept.
Every candidate is one at all three supplies, so the library holds the same 175 assignments. Run
configure-20261220T173857-5833 settled every stage again after the NMOS pass device was redrawn (``pimro_npass_inv``).
It kept the same 175 pairs, and only the delays and edges of ``pimro_npass_inv_vdd`` changed in
``stages/configurations.toml``. The threshold mismatch sigmas of the training range in ``reports/configurations.md``
moved by up to 15% as well (pfet 8/0.165 um from 4.45 to 5.11 mV), because the nfet 1/0.215 um no longer takes
mismatch and the 200 draws of seed 1 now fall on a different set of sizes. No candidate and no least margin changed.
The slowest stage delay is the larger of the rise and fall delay at fan-out one, from the later run.

.. list-table::
   :header-rows: 1

   * - stage
     - assignments
     - proposed
     - candidates at each supply
     - slowest at 1.80 V
     - slowest at 1.50 V
     - slowest at 1.20 V
   * - ``pimro_inv``
     - 1
     - 1
     - 1
     - 40.8 ps
     - 52 ps
     - 76.6 ps
   * - ``pimro_npass_inv``
     - 4
     - 3
     - 1
     - 208 ps
     - 289 ps
     - 4.05 ns
   * - ``pimro_ppass_inv``
     - 4
     - 3
     - 1
     - 398 ps
     - 2.86 ns
     - 26.8 ns
   * - ``pimro_cmos_load_inv``
     - 16
     - 16
     - 16
     - 44.1 ps
     - 55.3 ps
     - 83.3 ps
   * - ``pimro_starved_inv``
     - 16
     - 12
     - 12
     - 420 ps
     - 3.7 ns
     - 513 ns
   * - ``pimro_custom_inv``
     - 256
     - 144
     - 144
     - 2.22 ns
     - 12.4 ns
     - 580 ns

Every starving setting that conducts at all is a candidate, including INVN at Vbn and INVP at Vbp, which are under
their thresholds at 1.50 and 1.20 V. At 1.20 V, 84 pairs first cross in the 2 us window and none needs a later one.
No candidate fails at an extreme of its training range, and the nearer DC level of every candidate stays within 1 mV
of its rail at every extreme (the least margins of ``reports/configurations.md``). The complementary generators are
the reason: the pfet at Vbp is 235 mV under its threshold at 1.20 V, where the first generator's 0.973 V would have
left it 589 mV under.

The pass stages keep only a full gate (``pimro_npass_inv_vdd`` and ``pimro_ppass_inv_vss``). A pass device at a
generator level fights its restorer. The PMOS pass device has 0.84 and 1.7 times the restorer's strength at Vbn and Vbp
at 1.80 V, so the switch model proposes it with Y at X, and ngspice rejects both at every supply because the restorer
holds N1 so that Y never reaches its far rail. The NMOS pass device outweighs its restorer at both levels and is
proposed with Y = !A. Both settle at 1.80 V, slowly (fall delays of 36 us at Vbn and 158 us at Vbp in that run), and
neither does at 1.50 or 1.20 V. At 1.80 V NGATE at Vbn then fails its training range with the nfet threshold four sigmas
up (Y at 0.492 and 0.348 V for A at 0 V, below 1.620 V), and ngspice cannot solve the DC sweep of NGATE at Vbp at the
extremes, where every gmin and source stepping method fails at one point, so that pair is dropped with the failure line.
No NGATE assignment at a generator level is therefore a candidate at any supply.
``tests/test_stages.py::test_switch_model_against_ngspice_at_1v80`` expects exactly the two PMOS rejections at 1.80 V.
In the other direction, ``test_switch_model_drops_nothing_that_works_at_1v80`` settles every assignment that the switch
model drops at 1.80 V, and none of them works there. The drops at 1.50 and 1.20 V are not settled.

The candidates and the measured levels are in ``stages/configurations.toml``, and ``reports/configurations.md``
lists every dropped pair with its reason, levels and window. ``pimro configure --check`` compares the candidates of
a new run with the committed file, and CI runs it. Each library assignment is a wrapper cell with its own Liberty
(next section).

Wrapper cells
-------------

Every library assignment is a cell of the monitor library. Its netlist is a wrapper subcircuit,
``stages/wrappers/NAME.spice``, which places the stage once, ties each bias pin at Vdd or Vss to VPWR or VGND inside,
and brings each pin at Vbn or Vbp out as the port VBN or VBP. ``pimro wrappers`` (``pimro/wrappers.py``) writes one
wrapper for each assignment that ``stages/configurations.toml`` holds at all three supplies (175 in run
configure-20261220T110127-16142). It also writes the full scope, ``signoff/monitor_stages.full.toml``, and the
generator entries, ``signoff/monitor_stages.generators.toml``, which every scope includes. Each of these files says
in its first line that it is generated. ``pimro wrappers --check`` writes nothing and fails when a committed file
differs from what it would write or when a wrapper is left over, and ``make check`` runs it.

Names and ports
~~~~~~~~~~~~~~~

A cell name is the stage name followed by one tag per bias pin (vdd, vss, bn or bp), in the order of
``stages/ports.toml``. ``pimro_custom_inv_vdd_vss_vss_bn`` has INVN at Vdd, INVP and CAPN at Vss, and CAPP at Vbn. A
stage with no bias pin is its own cell, so ``stages/wrappers/pimro_inv.spice`` only includes the stage.
``wrappers.parse`` turns a name back into its stage and levels, and it fails on a name that is not lower-case words
joined by single underscores, on an unknown stage, on a wrong count of levels and on an unknown tag.

The ports are those of the stage without its bias pins, with VBN and VBP added where used, in sorted order.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - port
     - role
   * - A
     - Signal input, or channel input of a pass stage, as in the stage.
   * - Y
     - Output.
   * - VBN
     - Bias input at Vbn, present when some bias pin is at Vbn. Pins that share the level share the port.
   * - VBP
     - Bias input at Vbp, likewise.
   * - VPWR, VGND, VPB, VNB
     - Supplies, as in the stage.

Recognition takes the roles of the stage and declares VBN and VBP as bias pins at the levels that configure measured
at 1.80 V. The switch model gives Y = !A for all 175 wrappers there, so no sweep is run with an undriven bias port,
and a wrapper that it leaves undecided stops the build. In Liberty, VBN and VBP are input pins with no timing.
Signoff's liberty check asks no capacitance of an input in a library of kind models, and a generator, not another
cell, drives these pins, so none is written.

Includes
~~~~~~~~

A wrapper includes its stage as ``../STAGE.spice``, relative to itself. A patch to ``stages/STAGE.spice`` in a copy of
the project therefore reaches the copy's wrappers. The planted fault ``tests/faults/doubled_pass_length.patch``
doubles the length of the NMOS pass device, and in
``tests/test_wrappers.py::test_doubled_pass_length_fault_changes_what_is_simulated`` it moves the fall delay of
``pimro_npass_inv_vdd`` at 1.80 V and 20 fF from 107.4 ps to 135.0 ps.

ngspice 45 resolves a relative ``.include`` inside an included file against its own working folder first, and
against the folder of the including file only when nothing is found there. This holds under the kit's spinit too
(``test_ngspice_resolves_a_relative_include_from_the_folder_it_runs_in_first``). A file ``pimro_npass_inv.spice`` in
the parent of the folder that ngspice runs in would therefore take the place of the stage. Our batches run in
``build/runs/RUN/batches/BATCH/`` and signoff runs in its own folders under ``build/signoff/``, and neither has such
a file. Our netlist reader, the batch cache and signoff's own reader all follow the including file's folder.

Generators and fixtures
~~~~~~~~~~~~~~~~~~~~~~~

The generators are never inside a wrapper (design review R5). In signoff each VBN and VBP is declared open with the
``bias`` key, and the ``fixture`` key of the cell's ``[[cell]]`` entry places one generator for it:

.. code-block:: toml

   [[cell]]
   name = "pimro_custom_inv_vdd_vss_vss_bn"
   bias = { VBN = "open" }
   fixture = """
   EGEN GENPWR VGND VPWR VGND 1
   XVBN VBN VGND VNB GENPWR pimro_vbn_gen
   """

The generator runs from GENPWR, an ideal copy of VPWR, because on the die one generator feeds a whole ring and its
current is no part of any one cell. The Vbn generator draws 74 uA at 1.80 V (an operating point that was not kept),
while ``pimro_custom_inv_vdd_vss_vss_bn`` leaks 2.7 pW and 38.8 pW there (trial build of six cells, run
library-20261220T163457-25221). Signoff's leakage items of that cell matched these figures, which would have been
seven orders of magnitude apart with the generator on VPWR. Both generators are cells of every scope, with the netlists of ``stages/`` and a Liberty
that holds only their supplies and output, so that a ring netlist that places one can be linked.

Our benches place the cell exactly as signoff does. ``pimro library`` and ``pimro confirm`` read the cell's
``[[cell]]`` entry in ``signoff/monitor_stages.SCOPE.toml``, check it, and add its fixture lines and the generator
netlists to every bench of the cell, so that VBN and VBP are driven by one generator each and never by a source.
The check fails, naming the file and line, in these cases:

- a VBN or VBP port is not declared open with the bias key, or is held at a voltage;
- a VBN or VBP port is not driven by exactly one instance of its own generator;
- a generator drives a port that the cell does not have, or the bias key names one;
- an instance names a node that is neither a port of the cell nor made by the fixture;
- an E line drives a port of the cell, or a line is neither a generator instance nor an E line.

``tests/test_wrappers.py`` covers each case and counts the generators on the confirm, NLDM, pin capacitance and
leakage benches of cells with none, one and both bias ports.

Generator bench
~~~~~~~~~~~~~~~

Neither generator has logic, so signoff judges both through the bench ``signoff/generators.sp``. It prints VBN and
VBP at the supply of each corner, and the thresholds of the starving devices by the method of ``pimro/bias.py``
(largest transconductance at \|Vds\| 50 mV, swept to 1.80 V at every supply), reduced in ngspice. Its rows come from
what configure requires and measures:

- ``generator_overdrive_difference``: the overdrive of a starving nfet at Vbn less that of a starving pfet at Vbp lies
  within plus and minus 50 mV at every supply (``AGREEMENT`` of ``pimro/bias.py``).
- ``vbn_1v80`` to ``vbp_1v20``: each level lies within 1 mV of the level at which configure settled every candidate,
  taken from ``stages/configurations.toml``. Configure writes the levels to 0.1 mV, so a level that moves by ten
  times that means that the generator or its models changed after the candidates were settled.

Signoff's run on the trial build gave these figures. The levels agree with
configure's within 0.05 mV, and both thresholds with configure's within 0.1 mV.

.. list-table::
   :header-rows: 1

   * - supply
     - VBN
     - VBP
     - Vthn
     - Vthp
     - overdrive difference
   * - 1.80 V
     - 0.9008 V
     - 0.8178 V
     - 0.7111 V
     - 0.8163 V
     - +23.7 mV
   * - 1.50 V
     - 0.6729 V
     - 0.7371 V
     - 0.7111 V
     - 0.8163 V
     - +15.1 mV
   * - 1.20 V
     - 0.4536 V
     - 0.6184 V
     - 0.7111 V
     - 0.8163 V
     - -22.9 mV

Signoff of the sample
~~~~~~~~~~~~~~~~~~~~~

The ci and committed scopes hold seven cells at all three supplies: ``pimro_inv``, ``pimro_npass_inv_vdd``,
``pimro_ppass_inv_vss``, ``pimro_cmos_load_inv_vdd_vdd``, ``pimro_starved_inv_vdd_vss``,
``pimro_custom_inv_vdd_vss_vss_bn`` (its load switch gated at Vbn) and the near-threshold
``pimro_starved_inv_bp_vdd`` (its starving nfet gated at Vbp). Each has a grid of its own at each supply (Method
notes, Monitor grids and time steps). ``pimro_ppass_inv_vss`` is left out of the written library because its ring
misses the prediction gate (Rings), so signoff finds no Liberty of it and its rows in ``signoff/pending`` keep the
verdict open. The planted fault ``doubled_pass_length`` is a ``[[fault]]`` of both scopes, judged against the
Liberty built before the patch, and signoff's arcs check must fail on it.

The full scope holds the 175 library assignments. Run library-20261221T034555-10108 (the code of commit 39fc52a)
wrote Liberty of 174 of them at the three supplies, ``pimro_ppass_inv_vss`` being left out by its ring.
Signoff fails that scope (``reports/monitor_library.md``): 6,245 of 6,264 arcs items pass, and the 19 that miss are
delay items of 17 custom-stage configurations where a fast output edge is driven by a much slower input, so the delay
crosses zero as the slew grows. 18 of them lie between grid points and one on a point (``pimro_custom_inv_bn_bn_bn_bp``
at 1.20 V, -410 ps in the table against -617 ps from signoff's ngspice run at a slew of 825 ns). They stand by name
with their errors in ``signoff/pending`` (``pimro:full_scope``). With the plain configurations on the stage edge,
signoff of run library-20261221T103333-10221, whose batches were all reused from earlier runs of the same decks, finds
the same 19 items and passes the other 6,245.

Some runs of ``pimro_npass_inv_vdd`` end with ngspice's line ``doAnalyses: Too many iterations without
convergence``. ngspice 45 prints it in place of "pause requested" when a stop condition ends a transient whose
operating point needed gmin stepping, and the same run without its stop gave the same delay (179.08 ps) and no such
line. The runner takes that line as the run's own stop only where the run's last time point and output level show
that it ended at that stop, and counts it in the run record (``stops_read_as_iterations``). Any other case fails
(``tests/test_runner.py``).

Rings
-----

A ring is an odd loop of identical stage cells, each driving only the input A of the next. ``pimro rings``
(``pimro/rings.py``, ``decks/ring.*``) runs the rings of ``stages/rings.toml`` in ngspice and predicts each period
from the cell's own Liberty. The prediction must lie within 10% of the measured period for every stage (design review
S1). A configuration that misses is left out of the library and listed under ``[[left_out]]`` in the same file, with
the figures and the run that measured it.

Each ring runs in an ngspice process of its own. A cell with a VBN or VBP port gets one ``pimro_vbn_gen`` or
``pimro_vbp_gen`` for the whole ring, never one per stage (design review R5). One node starts at 0 V and is the only
node saved. The transient covers 14 periods estimated from the stage's settled delays in ``stages/configurations.toml``,
with a largest step of a twentieth of the slower settled output edge. Where that window holds fewer than seven whole
periods but at least one, the ring runs once more over 14 of the periods it showed, with the same step. The
``pimro_npass_inv_vdd`` ring at 1.20 V needs it, because its settled delays give a period of 50.7 ns and the ring runs
at 157 ns. There the step is a 266th of the period, and a run at a 785th of it, which was not kept, gave 157.14 ns
against 156.83 ns. A deck can hold several rings, each run in turn with the others unpowered, but the unpowered rings
are still evaluated at every time point. In runs that were not kept, the inverter and PMOS-pass rings took 21.0 s of
analysis in one process against 3.7 and 6.2 s apart, which is more than the 6 s of model load that sharing saves.

The period is read from the rising crossings of half the supply, linear between time points. The first two periods
are discarded and the next five are averaged. Fewer than seven whole periods, or a swing that does not come within
10% of both rails over the averaged periods, fails the ring.

The prediction takes two stage delays per period. Each stage is loaded by the rise or fall capacitance of A, for the
edge that it drives into the next stage, and its input slew is the output transition of the other edge. The slews
are passed round until they change by less than one part in a million, at most 50 times, and the period is the
stage count times the sum of the rise and fall delays at the settled slews. This is the procedure of design review
R4.

Every configuration of the CI sample has an 11-stage ring at each supply in ``stages/rings.toml``. Run
rings-20261221T091331-2816 read the Liberty of the committed monitor library (run library-20261221T091151-2678).
The plain stages (``pimro_inv``, ``pimro_cmos_load_inv_vdd_vdd`` and ``pimro_starved_inv_vdd_vss``) are
characterised with the stage edge and the charge to the delay threshold, and the others with a straight ramp and the
charge over the swing (Method notes, Monitor grids and time steps):

.. list-table::
   :header-rows: 1

   * - ring, 11 stages
     - corner
     - measured ns
     - predicted ns
     - error
   * - ``pimro_inv``
     - tt_025C_1v80
     - 0.5546
     - 0.5523
     - -0.41%
   * - ``pimro_npass_inv_vdd``
     - tt_025C_1v80
     - 3.2729
     - 3.0475
     - -6.89%
   * - ``pimro_cmos_load_inv_vdd_vdd``
     - tt_025C_1v80
     - 0.6192
     - 0.6038
     - -2.49%
   * - ``pimro_starved_inv_vdd_vss``
     - tt_025C_1v80
     - 0.7651
     - 0.7450
     - -2.62%
   * - ``pimro_custom_inv_vdd_vss_vss_bn``
     - tt_025C_1v80
     - 1.5228
     - 1.5966
     - +4.85%
   * - ``pimro_starved_inv_bp_vdd``
     - tt_025C_1v80
     - 5.1051
     - 4.9033
     - -3.95%
   * - ``pimro_inv``
     - tt_025C_1v50
     - 0.7740
     - 0.7737
     - -0.04%
   * - ``pimro_npass_inv_vdd``
     - tt_025C_1v50
     - 10.9003
     - 10.6875
     - -1.95%
   * - ``pimro_cmos_load_inv_vdd_vdd``
     - tt_025C_1v50
     - 0.8656
     - 0.8468
     - -2.18%
   * - ``pimro_starved_inv_vdd_vss``
     - tt_025C_1v50
     - 1.0833
     - 1.0584
     - -2.30%
   * - ``pimro_custom_inv_vdd_vss_vss_bn``
     - tt_025C_1v50
     - 2.3136
     - 2.3905
     - +3.32%
   * - ``pimro_starved_inv_bp_vdd``
     - tt_025C_1v50
     - 14.1631
     - 13.2649
     - -6.34%
   * - ``pimro_inv``
     - tt_025C_1v20
     - 1.4511
     - 1.4809
     - +2.05%
   * - ``pimro_npass_inv_vdd``
     - tt_025C_1v20
     - 156.8253
     - 142.6879
     - -9.01%
   * - ``pimro_cmos_load_inv_vdd_vdd``
     - tt_025C_1v20
     - 1.6166
     - 1.6200
     - +0.21%
   * - ``pimro_starved_inv_vdd_vss``
     - tt_025C_1v20
     - 2.0338
     - 2.0575
     - +1.16%
   * - ``pimro_custom_inv_vdd_vss_vss_bn``
     - tt_025C_1v20
     - 4.9932
     - 5.1024
     - +2.19%
   * - ``pimro_starved_inv_bp_vdd``
     - tt_025C_1v20
     - 120.0039
     - 114.9421
     - -4.22%

The first drawings of both pass stages missed the gate, measured on wrappers and Liberty of our own under ``build/``
before the wrapper cells existed (runs characterise-20261220T161700-16038 and characterise-20261220T161952-16811, on
the grid that all stages then shared):

.. list-table::
   :header-rows: 1

   * - ring at tt_025C_1v80, 11 stages
     - measured ns
     - predicted ns
     - error
     - run
   * - ``pimro_npass_inv_vdd``, pass device 1/0.215 um
     - 3.6409
     - 4.2029
     - +15.43%
     - rings-20261220T165813-31324
   * - ``pimro_ppass_inv_vss``
     - 10.4536
     - 14.1551
     - +35.41%
     - rings-20261220T165813-31324

The NMOS pass device was redrawn at 4/0.165 um (next section), and ``pimro_ppass_inv_vss`` is left out of the library
and listed in ``signoff/pending`` with its error. A second run of the redrawn NMOS-pass ring at half the time step, in
a run that was not kept, gave 3.27355 ns from ngspice's own ``meas`` against 3.27298 ns from the reader. The ring
of the near-threshold stage at 1.20 V gave 120.004 ns with the step of its slower edge and 120.030 ns with a step
tied to its faster edge, in 8,408 against 729,699 time points (the deck of run rings-20261220T181357-10508).

``tests/test_rings.py`` covers the reader with synthetic waves (a known period, the two discarded periods, seven
whole periods against six, a swing just inside and just past 10% of each rail, and missing or garbled files), the
prediction against a hand calculation on straight-line tables (3.695214 ns, and 3.634714 ns with the two
capacitances exchanged), slews that never settle, the gate just inside and just past 10% in both directions, the
ring list, and the generator count of a deck with biased rings. It also runs the 11-stage ``pimro_inv`` ring, whose
period the reader gave as 0.55460 ns against 0.55459 ns from ngspice's own ``meas`` on a second run at half the
time step.

Pass stages
~~~~~~~~~~~

With the first NMOS pass device (1/0.215 um) both pass stages missed, and the figures of this section were measured with
it unless a row names another size. The pass stages miss because the input A drives the channel of the pass device, and
the pass device conducts over only part of the input edge. The restorer holds N1 of ``pimro_npass_inv`` at VPWR, so on a
falling A the pass device turns on only once A is a threshold below VPWR. The stage that drives A sees almost no load
over the first part of its output fall and the whole of N1 after it. The PMOS pass device turns on once a rising A is a
threshold above VGND, which is near half of 1.80 V. Such an edge moves quickly to 50% and then slowly, and a lumped
capacitance cannot give both its delay and its transition. In runs that were not kept, a ``pimro_npass_inv_vdd`` stage
driving the next stage's input took 88.4 ps to 50% of a falling output, as into 0.5 fF (87.6 ps), while its 20% to 80%
fall took 139 ps, as into about 11 fF. From 90% to 50% it took 49 ps (47 ps unloaded), and from 50% to 20% 102 ps (36 ps
unloaded). In the rings the delay moves from the driving stage to the next one:

.. list-table::
   :header-rows: 1

   * - ring
     - output edge
     - delay in the ring
     - delay from the tables at the settled slews
   * - ``pimro_npass_inv_vdd``
     - fall
     - 88.6 ps
     - 176.1 ps
   * - ``pimro_npass_inv_vdd``
     - rise
     - 242.3 ps
     - 205.9 ps
   * - ``pimro_ppass_inv_vss``
     - rise
     - 309.1 ps
     - 719.1 ps
   * - ``pimro_ppass_inv_vss``
     - fall
     - 640.7 ps
     - 567.8 ps

We tried the pin capacitance of a channel input, the input edge and the stage itself, each at tt_025C_1v80 on
11-stage rings, in runs that were not kept. A new capacitance or input edge was judged against the measured periods
above, and a changed stage against a ring of the changed stage. The input edge is one shape for every cell of a
library (signoff's ``[models] waveform``), so it was applied to ``pimro_inv`` as well.

.. list-table::
   :header-rows: 1

   * - change
     - ``pimro_inv``
     - ``pimro_npass_inv_vdd``
     - ``pimro_ppass_inv_vss``
   * - none (charge over the whole swing)
     - -2.98%
     - +15.43%
     - +35.41%
   * - capacitance from the charge until A crosses 50%, at the slews of the ring
     -
     - -20.6%
     - -15.2%
   * - capacitance from the charge during the input ramp, at the slews of the ring
     -
     - +4.8%
     - +30.0%
   * - input edge shaped like the NMOS-pass ring's falling A (fast to 50%, slow after it)
     - +12.6%
     - +30.7%
     - +52.4%
   * - the mirror of that shape (slow to 50%, fast after it)
     - -17.2%
     - +2.3%
     - +19.3%
   * - NMOS-pass stage without its restorer
     -
     - +16.3%
     -
   * - NMOS pass device 4/0.165 um (drawn 1/0.215 um)
     -
     - -5.8%
     -
   * - PMOS pass device 12/0.165 um or 1/0.165 um (drawn 4/0.165 um)
     -
     -
     - +12.7%, +53.3%
   * - PMOS-pass inverter pfet 4 or 2 um wide (drawn 8 um)
     -
     -
     - +48.1%, +56.9%

The charge drawn during a 0.1 ns ramp happens to predict both pass rings within 4%, but it is not a property of the
pin. On a falling A of the NMOS-pass stage it grows from 4.3 to 10.8 fF between a 0.05 ns and a 0.2 ns ramp. Signoff
measures the charge over the swing too (5.25 to 11.84 fF for the NMOS-pass input and 9.45 to 23.21 fF for the
PMOS-pass input, in a signoff run of our own on the wrappers) and holds the Liberty capacitance within a factor of
1.35 of it, so a capacitance from the charge up to 50% (0.49 fF on the falling edge) could not pass signoff.

The only change that brought a pass ring inside the gate was an NMOS pass device four times as strong, so
``pimro_npass_inv`` is now drawn with a 4/0.165 um pass device, the size of its inverter pull-down. The area is
0.66 um\ :sup:`2`, the same as a starving device, so the generator devices still have more than 21 times it. Its ring
is predicted 5.78% fast (run rings-20261220T174907-6204), so ``pimro_npass_inv_vdd`` is no longer left out.

The cost is sensitivity. The pass device no longer sets most of the stage delay, so the ring follows its threshold,
and Vthn as a whole, less closely. We lowered the threshold magnitude of chosen devices by 20 mV, with a DC source in
series with each gate, in 11-stage rings at tt_025C_1v80 of both drawings, in runs that were not kept:

.. list-table::
   :header-rows: 1

   * - devices shifted
     - period change, 1/0.215 um pass device
     - period change, 4/0.165 um pass device
   * - pass device alone
     - -4.49%
     - -2.43%
   * - every nfet of the stage
     - -9.61%
     - -5.95%
   * - every pfet of the stage
     - -1.32%
     - -1.96%

The redrawn ring thus keeps about 60% of its Vthn sensitivity and about half of the pass device's own share. Its
Vthp sensitivity grows, so the ratio of Vthn to Vthp sensitivity falls from 7.3 to 3.0, and the ring tells Vthn from
Vthp less well than the first drawing would have. Its nominal period is 3.273 ns against 3.641 ns.

The PMOS pass device cannot grow past 0.66 um\ :sup:`2` under the generator rule (design review T4), and at
12/0.165 um it still missed. ``pimro_ppass_inv_vss`` is therefore left out of the library with the error of run
rings-20261220T165813-31324.
