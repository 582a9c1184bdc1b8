Design review
=============

The plan was reviewed against the specification and its locked limits before design work. Each finding below has a failing case, a fix, and the test or run that covers it. A second review of the plan added case R1. A review of the landed schematic, with its benches run at eight crossings of the specification's ranges, and of the plan for the drawn core added cases R2 to R7. Cases R8 to R12 and R18 are from the review of the landed drawn core, model and logic, R13 to R17 from the review of the plan for the whole macro, the views and the quadrature mode, R19 from the sweep with the drawn varactor, and R20 to R26 from the review of the drawn leaf cells, the settled benches and the time budget.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A varactor bias resistor of 2 kohm instead of 2 Mohm moves phase noise by only 1.5 dB, well inside the limit, so a fault planted there would never be caught.
     - high
     - The circuit fault that must move a model figure is the varactor coupling cmim left out, which moves the C-V midpoint near vtune 1.0 V. The 2 Mohm minimum stays a design rule (the gate resistors are rhigh, 0.5 by 760 um, about 2.07 Mohm).
     - The fault varactor_coupling with fails = spec:calibration_low. With the coupling cmim left out, cal_vtune_min_v is 0 V at every corner, and 134 to 168 of the 168 targets are not landed.
   * - DR2
     - The start-up budget used half the cross-pair capacitance and left out the source inductor's DC drop, so at slow and -40 C no length might meet it.
     - high
     - Vth, gm/Id and gm/C were measured against length at tt and at slow, -40 and 85 C before sizing. Ln is 0.3 um and Lp 0.13 um, and the budget is written with the measured figures. The margin is 2.65 at -40 C.
     - doc/devices.md, benches/devices.sp; startup_margin, startup_margin_mismatch and startup_time at slow, -40 and 85 C.
   * - DR3
     - The cross pair's capacitance differs from its bias-point value by -55 to +34 fF under a large swing, so a model built on the operating point misses 1% by up to 2.6%.
     - high
     - The model takes C_core(A) and the pair's conductance from a large-signal drive of vco_core at several amplitudes.
     - model_agreement at every corner, 0.41% at worst (slow). The model also takes Groszkowski's shift from the core's odd harmonics (about 0.4%) and drives the varactor on the tank's large-signal common mode, without which the error reached 1.17% at tt.
   * - DR4
     - The plain average of the varactor's C-V under swing differs from the fundamental-weighted value by about 20 fF at vtune 0.4 and 0.8 V, and a check at 0.6 V alone hides it.
     - medium
     - The model weights the C-V by 2 sin^2 over the cycle, and its comparison transients take vtune 0.2, 0.6 and 1.0 V in turn.
     - The varactor's C_var,eff comes from a large-signal drive at each vtune and amplitude, whose fundamental is the 2 sin^2 weighting. model_agreement, calibration_low and calibration_high at every corner.
   * - DR5
     - A gate bias from a plain divider of vdd lets the C-V midpoint rise by about 0.1 V at slow and -40 C, which leaves calibration_low no margin.
     - high
     - The gate bias is a divider tap less the Vsg of a diode-connected PMOS replica of the varactor's length. The midpoint is 0.588 to 0.601 V over the three corners, 0.570 V at slow and 85 C and 0.624 V at fast and -40 C.
     - varactor_cv bench with the project's own row and goal varactor_midpoint (0.5 to 0.7 V) at every corner.
   * - DR6
     - With a 72 fF step and a 144 fF span the overlap falls to 41% at the slow cap corner.
     - medium
     - The unit is two 9.3 um cmim in series, sized for a 66 fF step, and the varactor's small-signal span is 166 fF at tt. The least overlap is 65.6% (slow).
     - band_overlap at every corner (sweep bench).
   * - DR7
     - An off switch biased at vdd sees 1.76 V from gate to drain at the fast corner, above the 1.65 V of the process specification.
     - medium
     - Both sides of each switch are biased off at 0.65 vdd from bn by an rppd divider. Every transient bench prints the peak |Vgs| and |Vgd| of the pairs, switches, varactor and buffer. The largest is 1.54 V at fast, on the NMOS pair, and an off switch sees 1.47 V.
     - The project's own rows and goals stress_sweep, stress_main and stress_startup at fast.
   * - DR8
     - The locked configuration is of kind models, which runs no DRC, LVS or extraction, so the layout fault had no check to fail.
     - high
     - The two drawn leaf cells, vco_cross_pair and vco_band_array, are judged by signoff/vco_core.toml of kind analog, and each has its layout key in signoff/vco.toml, so every transistor row simulates their extracted netlists.
     - signoff/vco_core.toml: drc, lvs and pex of both cells, one row on each, and the fault missing_via caught by lvs.
   * - DR9
     - An extracted core may hold hundreds of devices, and sixteen 40 ns transients a corner would pass the 30 minute aim.
     - medium
     - Each sweep run starts from the operating point with a current kick near the final amplitude and lasts 15 ns. On the schematic a sweep takes about 100 s a corner, and the whole ``signoff run`` a few minutes.
     - The sweep's logs at the three corners, and CI wall time.
   * - DR10
     - A dead VCO leaves a count register in the divide-by-16 domain stale, and a search started right after reset sees the varactor gate still settling.
     - medium
     - A toggle from the divide-by-16 domain shows that edges arrived, and the search waits 2048 reference cycles after reset.
     - logic_bench: cocotb cases for a dead VCO, a VCO that stops after two windows, start right after reset, start while busy, reset in mid-search and targets outside the range.
   * - R1
     - A chip 4% fast puts code 2 at 2.56 GHz. Divided by 16 and toggled on each edge, that is 80 MHz, which reads as a constant level when sampled at 40 MHz, so a healthy VCO ends the search with the error flag.
     - high
     - The toggle must flip once per window, when the divide-by-16 domain sees the window close, and hold until the reference domain reads it. A timeout raises error. This rule is part of the band-select logic's description.
     - logic_bench: cases with code 0 and with code 1 at exactly 2.56 GHz, with div16 edges on the clock edges.
   * - R2
     - Slow and fast each pair devices and passives the same way, but the pairs' and varactor's capacitance grows with the swing while the passives' corner moves every cmim. On the schematic the lowest code edge was 2.2987 GHz with ss devices at 1.08 V, -40 C and fast passives (0.06% inside 2.30), and the highest 2.6541 GHz with ff devices at 1.32 V, 85 C and slow passives. Extraction adds capacitance and would push one end out.
     - high
     - Two more locked corners, slow_mos_fast_passives and fast_mos_slow_passives. The range was widened (unit step 66 to 72 fF, varactor 240 to 312 um with 57 um coupling caps, trim 8 to 3.6 um) so that each end keeps 1.5% margin on the extracted cells.
     - band_low, band_high, band_overlap and amplitude at five corners; the goals band_low at most 2.2655 GHz and band_high at least 2.639 GHz.
   * - R3
     - A vco_core drawn and extracted flat leaves the gm and source_node benches, which instantiate vco_cross_pair and vco_band_array directly, on the schematic, so startup_margin would pass without seeing the layout and the pair fault would move nothing simulated.
     - high
     - The two leaf cells are drawn, each with its layout key in signoff/vco.toml. vco_core stays a schematic wrapper with an estimated link load. The pair fault patches the layout script and the schematic together and is built with ``make layout``.
     - startup_margin on the extracted pair; the fault nmos_pair_diode; lvs of both cells in signoff/vco_core.toml.
   * - R4
     - With the varactor's coupling cmim left out, about half the calibration targets have no root in 0 to 1.2 V, so a model bench that stops on them crashes, and a crash is no catch.
     - high
     - The model bench must print both calibration figures as numbers, counting unreachable targets apart, and take every quantity from a simulation.
     - The fault varactor_coupling, caught by calibration_low with the bench exiting 0 and printing cal_unreachable.
   * - R5
     - The count in a window is the floor or ceiling of f times 3.2 us over 16, depending on the phase of the divide-by-16 clock, so a bench that compares only the chosen code fails a correct RTL near a tie.
     - high
     - The logic bench reads the count latched in each window and holds the decisions on those counts to the Python search. The calibration rows take the worse vtune of two codes within a count of a tie.
     - logic_bench (1,096 checks, each count within 2 of its ideal and each decision held to mystank/search.py), calibration_low and calibration_high.
   * - R6
     - The divide-by-16 clock was to be constrained for the fast corner, but the VCO runs fastest with slow devices and fast passives, where the logic is slowest.
     - medium
     - The flow constrains the divide-by-16 clock at 3.2 GHz over 16 (5.0 ns) at both flow corners, and bounds the count bus by set_max_delay -datapath_only. The highest extracted frequency of the five corners is 2.93 GHz.
     - flow_setup_slack (2.44 ns) and flow_hold_slack (0.12 ns). The div16 reset is released through its own synchroniser, so no other path is relaxed.
   * - R7
     - The search settles at vtune 0.6 V and keeps the nearer code, so each code must reach half a code step plus 7.5 MHz above and below f(code, 0.6 V) within 0.2 to 1.0 V. The C-V is lopsided about 0.6 V, and on the landed schematic the least such margin was 6.7 MHz (fast_mos_slow_passives, code 7), which a wider step would have used up.
     - high
     - The sweep also runs every code at vtune 0.2, 0.6 and 1.0 V, and the project's own row calibration_window holds the least margin at 0 MHz or more at every corner. The step and the varactor were sized from it.
     - calibration_window at five corners, with its goal.
   * - R8
     - The varactor gates settle through about 2 Mohm and 5 pF, but every frequency came from a 15 or 60 ns transient, in which the gate node keeps its charge. When the core starts, the gates' mean moves by the tank's common-mode step through the coupling cmim and by what the varactor's nonlinear charge rectifies, so the benches measured a plateau that silicon leaves (+0.66% at slow, code 4, on the main bench). The model copied the plateau by stepping its varactor drive's common mode.
     - high
     - The sweep, the main bench and the model's comparison transients stop at whole cycles and move each gate's mean to its settled level with a charge pulse, until it is within 0.5 mV (benches/settle.ctl). The model's varactor drive keeps the common mode's second harmonic but takes no dc step, and its gates are settled the same way. The search's gate error after each code change and after the power-up wait is estimated in the sweep from each code's plateau and Kvco.
     - gate_offset_mv of sweep, main and model, each held at 2 mV or less by a goal at every corner; model_agreement; calibration_window, which adds the search's gate error (cal_gate_error_mhz) to its 7.5 MHz where that exceeds 1 MHz.
   * - R9
     - The specification asks the project to measure LU.b itself. The kit's deck flags only an N+ transistor area that does not touch the 20 um region around a substrate tie at all, so the project's measurement is not a copy of a signoff check.
     - medium
     - A klayout.db measurement over every drawn cell and the macro, its largest distance held at 20 um by a row of the project's own.
     - latchup_tie_distance over the five drawn leaf cells, vco_routing and vco_macro (10.18 um at most), which the missing_substrate_tie fault fails at 20.36 um while the kit's deck passes it.
   * - R10
     - signoff runs no antenna rules on an analog cell, and once the macro is drawn the switch, varactor and buffer gates are reached through long wires from other cells.
     - medium
     - The kit's own antenna deck runs on the drawn macro, its violations held at zero by a row of the project's own.
     - antenna_violations in signoff/vco_macro.toml, 0 in every category of the kit's deck, which the band_antenna fault fails with 12 markers.
   * - R11
     - Each six-finger switch put both end strips on node b, about 1.6 fF more junction per unit on the tankn side, so the units were not the mirror images that the datasheet describes. At code 0 the array's tankn side read 8.5 to 10 fF above tankp.
     - low
     - The switch has five 6 um fingers at the same 30 um, so a and b each take one end strip and ron stays near 30 ohm. Alternating the units' orientation was not taken, because bit 0 is a single unit and would stay lopsided.
     - array_cap per side, with the project's own row and goal array_side_imbalance (at most 0.8 fF) at every corner. The balanced array gives 0.57 fF, from the trim cap's bottom plate on tankn.
   * - R12
     - The source node's resonance near 2 f0, the technique that the design is built on, had a bench but no row, so nothing held it across the corners on the extracted pair.
     - low
     - The sweep runs the source node's AC on the extracted pair and reads its impedance at twice the band's lowest and highest frequency against its peak.
     - The project's own row source_node_2f (z_src_ratio_min at least 0.5) with its goal, at every corner.
   * - R13
     - The kit's PSP models carry gate tunnelling current through the 2 Mohm feed, so a gate held to the replica bias reads tens of mV wrong at the fast, hot corner (24 mV at vtune 1.2 V at the operating point, more under the swing).
     - high
     - The settled level is the bias plus the feed resistance times the cycle-mean gate current. Each run takes the feed resistance from two operating points 10 nA apart and the gate current from the varactor's own devices.
     - gate_offset_mv, measured against that level; the known-answer tests of the gate offset.
   * - R14
     - The estimated wire loads sat in cells/vco.spice and cells/vco_core.spice, which the drawn top will replace, and the top's LVS refuses ideal elements.
     - high
     - The estimates were moved to a bench-only file and then replaced by the drawn routing vco_routing, which cells/vco.spice and the model's block decks instantiate, so the model's routing capacitance comes from the routing's extraction.
     - The cells' netlists hold no ideal element, no bench includes an estimated wire load, and signoff's notes name only the inductors and divider_input as schematics. model_agreement holds the model to the whole-circuit transients on the same netlists.
   * - R15
     - Once the varactor is drawn, a fault that patches only its schematic no longer reaches the extracted netlist that calibration simulates.
     - high
     - The varactor is drawn (layout/vco_varactor.py), and the fault patches its layout script and its schematic together, with build = "make layout". The patched cell still passes DRC and LVS, so the fault reaches the extracted netlist.
     - The fault varactor_coupling, caught by calibration_low on the extracted varactor, which falls to 0 V at all five corners against at least 0.2 V.
   * - R16
     - Magic extracts one PSP device per finger, so the varactor's 156 fingers a side would triple the cost of every transient, while the sweep took 11 to 16 minutes a corner on one core.
     - high
     - Each bench's wall and CPU time per corner was measured on the landed design and a budget set (README). The sweep runs its eight codes in four run folders side by side. The varactor is drawn with 20 fingers of 15.6 um a side and a one-finger replica, and the buffer with three feed bodies a side and no dummies, which took the main bench's CPU time from 1.82 to 1.71 times that with only the pair and array extracted, and ngspice's KLU solver brought it to 1.26 (main bench at tt, runs side by side). Fewer, wider varactor fingers were tried and move the model's C-V to higher vtune (doc/design_notes.md).
     - CI's wall and CPU time in the README, and the sweep's own sweep_wall_s and sweep_cpu_s. The last CI run took 34.6 minutes, 4.6 over the 30 that CI aims at, and the README says why.
   * - R17
     - An integrator-loop behavioural VCO under gear runs slow by about (w h)^2/3, 0.76% at a 10 ps step.
     - medium
     - The ngspice view is a phase accumulator whose outputs are B-sources of the phase, with a divide-by-16 output, generated with the SystemVerilog view from the model's tables at the five corners (views/generate.py). The closed band search runs on it as a model record (``make calibration``), its decisions held to the Python search.
     - The row view_table holds each corner's ngspice view to its own table within 0.05% at vtune 0, 0.6 and 1.2 V. tests/test_views.py holds its frequency at 1, 5 and 20 ps steps within 0.01%, and the test after the sign-off run holds the committed tables to the same run's model within 0.1%, which the stale_view_table fault fails. doc/calibration.md.
   * - R18
     - A charge pump can drive vtune to vdd while a synthesizer acquires lock. At fast and -40 C, vtune at 1.32 V puts 1.68 V across the varactor's gate oxide, above the 1.65 V of the process specification.
     - medium
     - vtune has an absolute maximum of 1.2 V in the datasheet's pin table, with the measured stress as its reason. Keeping the oxide at 1.65 V up to vtune = vdd was not tried. It needs the gates' lowest point about 35 mV higher at the cold end, from a higher gate bias, which moves the C-V midpoint and the calibration window, or from a smaller share of the swing on the gates, which narrows the varactor's span.
     - The recorded run ``make vtune_supply`` (doc/corners.md), and the stress rows up to vtune 1.2 V.
   * - R19
     - The stress rows of the sweep and main benches held only the fast corners, on the grounds that the supply and swing are highest there. With the drawn varactor the gate-to-well voltage peaks at the slow corners instead (1.59 V at slow, vtune 1.2 V), because the replica puts the gates near 0.1 V there, so the largest stress of the sweep stood in no row.
     - medium
     - stress_sweep and stress_main hold every corner. Both benches already run at all five, so no run was added.
     - stress_sweep and stress_main at every corner, 1.59 V at worst (slow).
   * - R20
     - CI took 236 CPU-minutes on 8 cores with every leaf cell extracted, and a machine with 2 cores would need about two hours, past the 120 minutes in which CI must finish. The sweep alone took 105 CPU-minutes in seven runs, two of them only for the cold stress rows.
     - high
     - The bench economy: the cold stress rows run four points of the sweep (bench stress), the sweep runs one deck a tuning voltage with each code started from the plateau that the codes before it predict, the main bench's samples end once the core amplitude is settled and its nominal runs at 35 ns, the start-up bench runs 30 ns, and the model's varactor table has 44 driven runs instead of 78. Each cheaper method was run beside the one it replaced at one corner first (doc/design_notes.md). The kit's RF mode roughly doubled the cost of every whole-circuit transient at the same time (R23).
     - CI's wall and CPU time and each bench's share in the README, and the side-by-side comparisons in doc/design_notes.md. The budget of 150 CPU-minutes and 25 minutes of wall time is not met, and the README gives the figures and why.
   * - R21
     - If the sweep's tuning points follow each other in one transient, the gates start each point from the last one's level, and the calibration budget's code-change term stops being the plateau error of a start from the operating point.
     - high
     - Every run of the sweep still starts from its own operating point, one code after another at a fixed vtune, so each run's plateau error is that of a start from the operating point. The comparison also holds the calibration gate error, the gate time constant and the window margin.
     - The sweep's comparison at fast and -40 C in doc/design_notes.md, and calibration_window at every corner.
   * - R22
     - The search waited 2048 reference cycles after reset, 2.2 time constants of the gate node at slow and -40 C, which left about 10 MHz of gate error in the first windows.
     - medium
     - The search waits 8192 cycles (204.8 us). band_select.sv, the Python search, the cocotb bench, the reset test and the flow follow, and the sweep prints the power-up and code-change parts of the gate error apart.
     - cal_gate_error_power_up_mhz and cal_gate_error_code_change_mhz at every corner, logic_bench, logic_reset and the flow rows.
   * - R23
     - The kit's PSP models leave out gate and channel resistance in their standard mode, so the extracted varactor showed a Q near 1,100 and the start-up margin, amplitude and phase noise were quoted for a lossless varactor.
     - high
     - The varactor's devices and the cross pairs carry rfmode=1 in their schematics, so every bench and the model simulate the kit's RF model on every extracted finger. The pairs' RF mode moved the frequency by -0.6% and the start-up margin by -1.2% at slow and -40 C, more than either figure's noise, so it was kept. The varactor was then drawn again for Q, with 28 fingers of 10.7 um a side instead of 20 of 15.6 um, chosen from four finger lengths at the five corners, which took its Q at vtune 0.6 V from 11.4 to 14.2 at tt and the start-up margin at slow and -40 C from 2.20 to 2.32.
     - startup_margin, startup_margin_mismatch, amplitude and phase_noise, with the figures before and after in doc/design_notes.md, and the varactor's own row varactor_q_mid in signoff/vco_core.toml.
   * - R24
     - The crossings and mismatch records predated the drawn varactor, buffer and band driver and the settled gates.
     - low
     - The runs of ``make crossings`` and ``make sweep_mismatch`` were made again on the five extracted cells with the RF mode.
     - doc/corners.md.
   * - R25
     - The block benches gm, source_node and the model's core and noise runs see the routing only through the bench-only wire loads, and drawing the top and deleting that file would leave them with no routing at all. Listing the top beside its leaves would hide the leaves' layouts.
     - high
     - The routing is drawn as a leaf cell of its own, vco_routing, and the top vco_macro places the leaves and the routing and is judged alone in signoff/vco_macro.toml. Its extraction against the leaves and routing extracted apart is recorded in doc/design_notes.md. Every bench of signoff/vco.toml, the buffer bench and the model simulate vco_routing's extraction, and the array's trim was enlarged to re-centre the band (doc/design_notes.md).
     - routing_tank_cap and routing_tank_imbalance in signoff/vco_core.toml, macro_cap_code0 and macro_cap_code7 with drc, lvs, pex and lef in signoff/vco_macro.toml. startup_margin, source_node_2f and every other row of signoff/vco.toml on the drawn routing.
   * - R26
     - model_agreement holds one vtune a code, and the calibration rows only the lowest and highest landed vtune, so nothing held the model's df/dvtune to the transistors, while the views replace a guessed Kvco with the model's slope and the phase-noise estimate's FM terms use the same slope.
     - medium
     - A test after the sign-off run computes (f(1.0 V) - f(0.2 V))/0.8 V per code and corner from the model's curves and from the band sweep of the same run and holds their ratio within 5%.
     - tests/after_signoff, every ratio printed, a miss failing unless signoff/pending lists it.
   * - R27
     - The varactors' well, vtune, carries their current at twice the carrier, so a loop filter's 10 pF moved f by 2.6%.
     - high
     - A 9.6 pF cmim from vtune to vss in vco_varactor.
     - model_agreement_loop_filter at every corner.
