# The unmet list

Every cell, arc type, corner, figure, fault and kit of the product that is not yet built, and every model that misses a
gate, each with its reason. CI prints this file. No release is cut while it holds a row. Rows are `- kind: name — reason`;
tests/unit/check/unmet_list_test.cpp checks that the rows the issues require are here and that the `miss` rows are
exactly the misses the main job measured (out/lib/misses.txt).

## Misses: measured, left out of the written library
- miss: inv_1 tt_025C_1v80 leakage — kit median 72.3 % against the limit of 25 % (run: `make test`, the CI sample). The kit has a table at no other corner of the release, so the class is judged at tt_025C_1v80 alone; it is left out of inv_1's library at every corner, since the netlist and the method are the same at each. Our leakage_power is 0.000222 nW for !A against the kit's 0.000196 nW (+13 %), but 0.00272 nW for A against 0.01046 nW (−74 %), and cell_leakage_power 0.00147 nW against 0.00533 nW (−72 %). In state A the power is the pfet's drain-to-well current into VPB (1.5 pA at 1.8 V); giving the pfet drain and source areas and perimeters did not change it. leakage_power and cell_leakage_power stay out of inv_1's library, at every corner, until the class meets the limit.

## Cells not yet built
- cell: inv_2 — not built yet (sky130_fd_sc_hd__inv_2 device sizes)
- cell: inv_4 — not built yet (sky130_fd_sc_hd__inv_4 device sizes)
- cell: nand2 — not built yet (sky130_fd_sc_hd__nand2_1 device sizes)
- cell: nor2 — not built yet (sky130_fd_sc_hd__nor2_1 device sizes)
- cell: mux2 — not built yet (sky130_fd_sc_hd__mux2_1 device sizes; needs non_unate arcs)
- cell: dff — not built yet (the master-slave DFF: ff group, setup_rising, hold_rising)
- cell: sync2 — not built yet (the two-flop synchroniser)
- cell: bang_bang_pd — not built yet (the three-RS-latch bang-bang phase detector of Clocking in Modern VLSI Systems, Section 6.4: NAND latches, load-balancing gates D1 and D2, outputs Leading and Lagging)

## Arcs and figures not yet built
- arc: internal_power — not built yet (rise_power and fall_power tables)
- arc: setup_rising — not built yet (bisection on the data-to-clock offset)
- arc: hold_rising — not built yet (bisection on the data-to-clock offset)
- arc: ff_group — not built yet (Liberty ff groups for the DFF and the synchroniser)
- figure: metastability_report — not built yet (tau, window constant and MTBF for the synchroniser and the phase detector)
- figure: monte_carlo_guard_band — not built yet
- figure: yield_multiplier — not built yet (Ring Oscillator Clocks and Margins, Appendix, Eqs. 13 to 17)
- figure: synchroniser_counter_timed_path — not built yet (the Yosys-mapped counter through the synchroniser, timed against SPICE)
- figure: extracted_netlist_class — not built yet (characterisation of the extracted netlist)
- kit: ihp-sg13g2 — not built yet (the later release that carries the set to ihp-sg13g2)

## Faults not yet built
- fault: latch_gate_a2_length_doubled — not built yet (needs the phase detector)
- fault: tau_fitted_with_log10 — not built yet (needs the metastability report)
- fault: leading_lagging_swapped — not built yet (needs the phase detector)
- fault: least_mtbf_reported_as_greatest — not built yet (needs the metastability report over corners)
