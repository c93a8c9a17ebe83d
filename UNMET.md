# The unmet list

Every cell, arc type, corner, figure, fault and kit of the product that is not yet built, and every model that misses a
gate, each with its reason. CI prints this file. No release is cut while it holds a row. Rows are `- kind: name — reason`;
tests/unit/check/unmet_list_test.cpp checks that the rows the issues require are here and that the `miss` rows are
exactly the misses the main job measured (out/lib/misses.txt).

## Misses: measured, left out of the written library
- miss: inv_1 tt_025C_1v80 leakage — kit median 72.3 % against the leakage class's limit of 50 % (twice the specification's 25 %, its one wider bound; README, "Leakage") (run: `make test`, the CI sample; `reports/report__inv_1__tt_025C_1v80.txt`). Output low (A): ours 0.00273 nW against the kit's 0.01046 nW (−74 %); output high (!A): 0.000222 nW against 0.000196 nW (+13 %); cell_leakage_power 0.00147 nW against 0.00533 nW (−72 %). The pfet's drain-to-well current into VPB (1.51 pA at 1.8 V) is the whole of state A; the kit's output-low leakage of inv_1, inv_2 and inv_4 (10.46, 7.94, 7.41 pW) falls with width where the models' rises with it. leakage_power and cell_leakage_power stay out of inv_1's library, at every corner.
- miss: mux2 tt_025C_1v80 pin_capacitance — kit median 37.1 % against the limit of 25 % (run: `make test`; `reports/report__mux2__tt_025C_1v80.txt`). Ours A0 1.090, A1 1.090, S 2.140 fF against the kit's 1.558, 1.884, 3.402 fF: the gates alone, at the inverters' 1.24 fF a µm of gate width, where the kit's layout adds 0.5 to 1.3 fF of wiring on each input. The plain netlist carries no wiring capacitance (the extracted-netlist class, below, is not built). A capacitance class takes the cell: mux2 is left out of the library at every corner (its files go to out/lib/left_out/ for inspection, never merged).
- miss: mux2 tt_025C_1v80 input_pin_power — kit median 42.9 % against the limit of 25 % (run: `make test`; the greatest error, 107 %, at S's rise_power at 1.5 ns). Its cause was not examined in this release; the plain netlist's missing wiring capacitance is the first suspect. Left out with the cell.
- miss: mux2 tt_025C_1v80 leakage — kit median 66.7 % against the leakage class's limit of 50 % (run: `make test`). Left out with the cell.

## Cells not yet built
- cell: dff — not built yet (the master-slave DFF: ff group, setup_rising, hold_rising)
- cell: sync2 — not built yet (the two-flop synchroniser)
- cell: bang_bang_pd — not built yet (the three-RS-latch bang-bang phase detector of Clocking in Modern VLSI Systems, Section 6.4: NAND latches, load-balancing gates D1 and D2, outputs Leading and Lagging)

## Arcs and figures not yet built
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
