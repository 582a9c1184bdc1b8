Design review
=============

The plan was reviewed against the specification and its locked limits before design work. Each finding below has a failing case, a fix, and the test or run that covers it. Findings on the model, the logic and the layout are covered in the steps that build those parts, and until then their tests stand in ``signoff/pending``. A second review of the plan added case R1.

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
     - Model step: the fault with fails = spec:calibration_low. Pending as fault_varactor_coupling.
   * - DR2
     - The start-up budget used half the cross-pair capacitance and left out the source inductor's DC drop, so at slow and -40 C no length might meet it.
     - high
     - Vth, gm/Id and gm/C were measured against length at tt and at slow, -40 and 85 C before sizing. Ln is 0.3 um and Lp 0.13 um, and the budget is written with the measured figures. The margin is 2.65 at -40 C.
     - doc/devices.md, benches/devices.sp; startup_margin, startup_margin_mismatch and startup_time at slow, -40 and 85 C.
   * - DR3
     - The cross pair's capacitance differs from its bias-point value by -55 to +34 fF under a large swing, so a model built on the operating point misses 1% by up to 2.6%.
     - high
     - The model takes C_core(A) and the pair's conductance from a large-signal drive of vco_core at several amplitudes.
     - Model step: model_agreement at every corner. Pending.
   * - DR4
     - The plain average of the varactor's C-V under swing differs from the fundamental-weighted value by about 20 fF at vtune 0.4 and 0.8 V, and a check at 0.6 V alone hides it.
     - medium
     - The model weights the C-V by 2 sin^2 over the cycle, and its comparison transients take vtune 0.2, 0.6 and 1.0 V in turn.
     - Model step: model_agreement, calibration_low and calibration_high. Pending.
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
     - The drawn core gets signoff/vco_core.toml of kind analog, and vco_core gets its layout key in signoff/vco.toml.
     - Layout step: drc, lvs, pex and the missing-via fault. Pending as vco_core_layout and fault_missing_via.
   * - DR9
     - An extracted core may hold hundreds of devices, and sixteen 40 ns transients a corner would pass the 30 minute aim.
     - medium
     - Each sweep run starts from the operating point with a current kick near the final amplitude and lasts 15 ns. On the schematic a sweep takes about 100 s a corner, and the whole ``signoff run`` a few minutes.
     - The sweep's logs at the three corners, and CI wall time.
   * - DR10
     - A dead VCO leaves a count register in the divide-by-16 domain stale, and a search started right after reset sees the varactor gate still settling.
     - medium
     - A toggle from the divide-by-16 domain shows that edges arrived, and the search waits 2048 reference cycles after reset.
     - Logic step: cocotb cases for no edges, start after reset, start while busy, and targets outside the range. Pending.
   * - R1
     - A chip 4% fast puts code 2 at 2.56 GHz. Divided by 16 and toggled on each edge, that is 80 MHz, which reads as a constant level when sampled at 40 MHz, so a healthy VCO ends the search with the error flag.
     - high
     - The toggle must flip once per window, when the divide-by-16 domain sees the window close, and hold until the reference domain reads it. A timeout raises error. This rule is part of the band-select logic's description.
     - Logic step: a bench case with a code at exactly 2.56 GHz. Pending as band_select_alias_2p56ghz.
