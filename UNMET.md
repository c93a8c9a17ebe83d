# The unmet list

Every cell, arc type, corner, figure, fault and kit of the product that is not yet built, and every model that misses a
gate, each with its reason. CI prints this file. No release is cut while it holds a row. Rows are `- kind: name — reason`;
tests/unit/check/unmet_list_test.cpp checks that the rows the issues require are here, that the `miss` rows are
exactly the misses the main job measured (out/lib/misses.txt), and that the `classmiss` rows are the extracted class's
CI run's misses (out/extracted/lib/misses.txt) or agree with the committed reports of `make classes`.

## Misses: measured, left out of the written library
- miss: inv_1 tt_025C_1v80 leakage — kit median 72.3 % against the leakage class's limit of 50 % (twice the specification's 25 %, its one wider bound; README, "Leakage") (run: `make test`, the CI sample; `reports/report__inv_1__tt_025C_1v80.txt`). Output low (A): ours 0.00273 nW against the kit's 0.01046 nW (−74 %); output high (!A): 0.000222 nW against 0.000196 nW (+13 %); cell_leakage_power 0.00147 nW against 0.00533 nW (−72 %). The pfet's drain-to-well current into VPB (1.51 pA at 1.8 V) is the whole of state A; the kit's output-low leakage of inv_1, inv_2 and inv_4 (10.46, 7.94, 7.41 pW) falls with width where the models' rises with it. leakage_power and cell_leakage_power stay out of inv_1's library, at every corner.
- miss: mux2 tt_025C_1v80 pin_capacitance — kit median 37.1 % against the limit of 25 % (run: `make test`; `reports/report__mux2__tt_025C_1v80.txt`). Ours A0 1.090, A1 1.090, S 2.140 fF against the kit's 1.558, 1.884, 3.402 fF: the gates alone, at the inverters' 1.24 fF a µm of gate width, where the kit's layout adds 0.5 to 1.3 fF of wiring on each input. The plain netlist carries no wiring capacitance; the extracted class brings it within 17.0 % but misses elsewhere (below, `classmiss` rows). A capacitance class takes the cell: mux2 is left out of the library at every corner (its files go to out/lib/left_out/ for inspection, never merged).
- miss: mux2 tt_025C_1v80 input_pin_power — kit median 42.9 % against the limit of 25 % (run: `make test`; the greatest error, 107 %, at S's rise_power at 1.5 ns). Its cause was not examined in this release; the plain netlist's missing wiring capacitance is the first suspect. Left out with the cell.
- miss: mux2 tt_025C_1v80 leakage — kit median 66.7 % against the leakage class's limit of 50 % (run: `make test`). Left out with the cell.
- miss: dff tt_025C_1v80 fall_power — kit median 12.6 % against the extracted class's limit of 10 % (run: `make test`; `reports/report__dff__tt_025C_1v80.txt`, greatest 40.8 % at 0.651 ns, 0.009 pF). Its cause was not examined in this release. Q's internal_power (rise_power and fall_power) is left out of dff's library at every corner.
- miss: dff tt_025C_1v80 input_pin_power — kit median 91.9 % against the extracted class's limit of 10 % (run: `make test`; greatest 5536 % at D's rise_power at 0.651 ns, where the kit lists −0.00024 pJ, next to zero, and ours is the raw energy of D's edge with CLK low). The relative error of a value next to zero decides the class's median; CLK's and D's input-pin power are left out of dff's library at every corner.
- miss: dff tt_025C_1v80 leakage — kit median 80.4 % against the extracted class's leakage limit of 20 % (twice 10 %, its wider bound) (run: `make test`; every state of CLK, D and Q 19 to 125 % above the kit's 8.04 to 9.23 pW, ours 10.1 to 20.4 pW; in !CLK&!D&!Q, 9.0 of the 9.3 pA that the plain netlist's operating point draws flow into VPB, the pfets' drain-to-well current, as in inv_1). leakage_power and cell_leakage_power are left out of dff's library at every corner.

## Netlist classes that miss: measured, not used by the release
The release takes each cell from the netlist class that meets its bound: the combinational cells from `plain` (their
extracted class misses, below), dff from `extracted` (its plain class misses, below). Rows are
`classmiss: <cell> <class> <corner> <kit-median class>`; the extracted class's rows for the cells of
`ci/sample_extracted.txt` are checked against that run's misses in CI, the others against the committed reports of
`make classes` (`reports/classes/`). Limits: 25 % for plain, 10 % for extracted; each class's one wider bound (twice
the limit) where README, "Wider bounds", gives its measured reason.
- classmiss: dff plain tt_025C_1v80 cell_rise — kit median 28.4 % against the plain class's limit of 25 % over 49 values; greatest 44.7 % at Q/CLK cell_rise@1.5,0.0005 (run: `make classes`; `reports/classes/plain/report__dff__tt_025C_1v80.txt`)
- classmiss: dff plain tt_025C_1v80 cell_fall — kit median 37.8 % against the plain class's limit of 25 % over 49 values; greatest 49.0 % at Q/CLK cell_fall@1.5,0.0005 (run: `make classes`; `reports/classes/plain/report__dff__tt_025C_1v80.txt`)
- classmiss: dff plain tt_025C_1v80 pin_capacitance — kit median 32.0 % against the plain class's limit of 25 % over 6 values; greatest 35.1 % at D fall_capacitance (run: `make classes`; `reports/classes/plain/report__dff__tt_025C_1v80.txt`)
- classmiss: dff plain tt_025C_1v80 fall_power — kit median 34.2 % against the plain class's limit of 25 % over 49 values; greatest 101.0 % at Q/CLK fall_power@0.0531329,0.00900162 (run: `make classes`; `reports/classes/plain/report__dff__tt_025C_1v80.txt`)
- classmiss: dff plain tt_025C_1v80 input_pin_power — kit median 68.6 % against the plain class's limit of 25 % over 28 values; greatest 3248.6 % at D input rise_power@0.650743 (run: `make classes`; `reports/classes/plain/report__dff__tt_025C_1v80.txt`)
- classmiss: dff plain tt_025C_1v80 leakage — kit median 83.4 % against the plain class's limit of 50 % over 9 values; greatest 127.7 % at leakage_power CLK&D&Q (run: `make classes`; `reports/classes/plain/report__dff__tt_025C_1v80.txt`)
- classmiss: dff plain tt_025C_1v80 setup_rising — kit median 28.5 % against the plain class's limit of 25 % over 18 values; greatest 244.7 % at D/CLK setup_rising fall_constraint@0.5,0.01 (run: `make classes`; `reports/classes/plain/report__dff__tt_025C_1v80.txt`)
- classmiss: dff plain tt_025C_1v80 hold_rising — kit median 31.2 % against the plain class's limit of 25 % over 18 values; greatest 184.7 % at D/CLK hold_rising rise_constraint@1.5,0.5 (run: `make classes`; `reports/classes/plain/report__dff__tt_025C_1v80.txt`)
- classmiss: inv_1 extracted tt_025C_1v80 cell_rise — kit median 26.3 % against the extracted class's limit of 10 % over 49 values; greatest 61.2 % at Y/A cell_rise@1.5,0.0005 (run: `make classes`; `reports/classes/extracted/report__inv_1__tt_025C_1v80.txt`)
- classmiss: inv_1 extracted tt_025C_1v80 rise_transition — kit median 28.0 % against the extracted class's limit of 20 % over 49 values; greatest 39.7 % at Y/A rise_transition@0.01,0.0005 (run: `make classes`; `reports/classes/extracted/report__inv_1__tt_025C_1v80.txt`)
- classmiss: inv_1 extracted tt_025C_1v80 leakage — kit median 72.7 % against the extracted class's limit of 20 % over 3 values; greatest 74.1 % at leakage_power A (run: `make classes`; `reports/classes/extracted/report__inv_1__tt_025C_1v80.txt`)
- classmiss: inv_2 extracted tt_025C_1v80 cell_rise — kit median 16.2 % against the extracted class's limit of 10 % over 49 values; greatest 33.9 % at Y/A cell_rise@1.5,0.0005 (run: `make classes`; `reports/classes/extracted/report__inv_2__tt_025C_1v80.txt`)
- classmiss: inv_2 extracted tt_025C_1v80 leakage — kit median 31.5 % against the extracted class's limit of 20 % over 3 values; greatest 31.8 % at leakage_power A (run: `make classes`; `reports/classes/extracted/report__inv_2__tt_025C_1v80.txt`)
- classmiss: inv_4 extracted tt_025C_1v80 leakage — kit median 46.1 % against the extracted class's limit of 20 % over 3 values; greatest 46.2 % at leakage_power !A (run: `make classes`; `reports/classes/extracted/report__inv_4__tt_025C_1v80.txt`)
- classmiss: mux2 extracted tt_025C_1v80 cell_rise — kit median 14.3 % against the extracted class's limit of 10 % over 196 values; greatest 22.1 % at X/A1 cell_rise@0.0230506,0.173045 (run: `make classes`; `reports/classes/extracted/report__mux2__tt_025C_1v80.txt`)
- classmiss: mux2 extracted tt_025C_1v80 rise_transition — kit median 21.9 % against the extracted class's limit of 20 % over 196 values; greatest 23.2 % at X/A0 rise_transition@1.5,0.173045 (run: `make classes`; `reports/classes/extracted/report__mux2__tt_025C_1v80.txt`)
- classmiss: mux2 extracted tt_025C_1v80 pin_capacitance — kit median 17.0 % against the extracted class's limit of 10 % over 9 values; greatest 25.1 % at S fall_capacitance (run: `make classes`; `reports/classes/extracted/report__mux2__tt_025C_1v80.txt`)
- classmiss: mux2 extracted tt_025C_1v80 fall_power — kit median 22.9 % against the extracted class's limit of 10 % over 147 values; greatest 90.4 % at X/S fall_power@0.01,0.00930174 (run: `make classes`; `reports/classes/extracted/report__mux2__tt_025C_1v80.txt`)
- classmiss: mux2 extracted tt_025C_1v80 leakage — kit median 64.5 % against the extracted class's limit of 20 % over 9 values; greatest 879.7 % at leakage_power A0&A1&S (run: `make classes`; `reports/classes/extracted/report__mux2__tt_025C_1v80.txt`)
- classmiss: nand2 extracted tt_025C_1v80 cell_rise — kit median 18.4 % against the extracted class's limit of 10 % over 98 values; greatest 33.6 % at Y/A cell_rise@1.5,0.0005 (run: `make classes`; `reports/classes/extracted/report__nand2__tt_025C_1v80.txt`)
- classmiss: nand2 extracted tt_025C_1v80 input_pin_power — kit median 10.5 % against the extracted class's limit of 10 % over 28 values; greatest 13.4 % at A input rise_power@0.01 (run: `make classes`; `reports/classes/extracted/report__nand2__tt_025C_1v80.txt`)
- classmiss: nand2 extracted tt_025C_1v80 leakage — kit median 31.6 % against the extracted class's limit of 20 % over 5 values; greatest 41.9 % at leakage_power !A&!B (run: `make classes`; `reports/classes/extracted/report__nand2__tt_025C_1v80.txt`)
- classmiss: nor2 extracted tt_025C_1v80 cell_rise — kit median 21.2 % against the extracted class's limit of 10 % over 98 values; greatest 29.9 % at Y/B cell_rise@1.5,0.0005 (run: `make classes`; `reports/classes/extracted/report__nor2__tt_025C_1v80.txt`)
- classmiss: nor2 extracted tt_025C_1v80 rise_transition — kit median 24.4 % against the extracted class's limit of 20 % over 98 values; greatest 31.6 % at Y/B rise_transition@0.0230506,0.0005 (run: `make classes`; `reports/classes/extracted/report__nor2__tt_025C_1v80.txt`)
- classmiss: nor2 extracted tt_025C_1v80 input_pin_power — kit median 15.3 % against the extracted class's limit of 10 % over 28 values; greatest 45.6 % at B input fall_power@1.5 (run: `make classes`; `reports/classes/extracted/report__nor2__tt_025C_1v80.txt`)
- classmiss: nor2 extracted tt_025C_1v80 leakage — kit median 36.3 % against the extracted class's limit of 20 % over 5 values; greatest 790.1 % at leakage_power A&B (run: `make classes`; `reports/classes/extracted/report__nor2__tt_025C_1v80.txt`)

## Cells not yet built
- cell: sync2 — not built yet (the two-flop synchroniser)
- cell: bang_bang_pd — not built yet (the three-RS-latch bang-bang phase detector of Clocking in Modern VLSI Systems, Section 6.4: NAND latches, load-balancing gates D1 and D2, outputs Leading and Lagging)

## Arcs and figures not yet built
- figure: metastability_report — not built yet (tau, window constant and MTBF for the synchroniser and the phase detector)
- figure: monte_carlo_guard_band — not built yet
- figure: yield_multiplier — not built yet (Ring Oscillator Clocks and Margins, Appendix, Eqs. 13 to 17)
- figure: synchroniser_counter_timed_path — not built yet (the Yosys-mapped counter through the synchroniser, timed against SPICE)
- kit: ihp-sg13g2 — not built yet (the later release that carries the set to ihp-sg13g2)
- figure: release_run_with_dff — not run yet: `make` and `make bench` (dff at the 12 corners, the constraints' cost apart) were not run to their end for this release; dff was characterised at tt_025C_1v80 and ff_025C_1v80 only (its constraint searches: 3165 and 2972 probes, 373 s and 327 s on 4 workers, the sample runs of this release). The bench's figures stand as the previous release's.
- figure: ci_time — over its limit: `.ci/run` of commit bdddc60 on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 0,1`), passed (656 tests, one disabled, below) but took 64 min 12 s, over CI's 60 minutes; its first 13 minutes ran beside other work on the machine's other cores. The sample's run took 1245.1 s (dff at tt_025C_1v80: 608.7 s of constraint searches), ctest 2332.8 s (the sequential gate 579.9 s, the flop faults 382 s). dff's constraint searches must get cheaper (below) before CI holds it.
- figure: ci_dff_second_corner — not in CI yet: CI's sample holds dff at tt_025C_1v80 alone; its constraint searches at a second corner (327 s on 4 workers at ff_025C_1v80, about 11 minutes on 2) do not fit CI's 60 minutes on 2 cores beside the rest. The searches' cost must fall first (for example a start from the operating point of the old state instead of the precondition pulse, a third of each probe's transient).
- fault: degrade_pct_as_fraction — built (tests/faults/degrade_pct_as_fraction.patch) but not run by CI: its test, Faults.DISABLED_DegradePercentReadAsAFractionIsCaught, reruns every constraint search of dff at tt_025C_1v80 (about 12 minutes on 2 cores), which CI's 60 minutes do not hold; gtest lists it as disabled; it runs with `--gtest_also_run_disabled_tests` (the command is in the test's comment), and passed so in 24 min 41 s on 2 cores for this release.

## Faults not yet built
- fault: latch_gate_a2_length_doubled — not built yet (needs the phase detector)
- fault: tau_fitted_with_log10 — not built yet (needs the metastability report)
- fault: leading_lagging_swapped — not built yet (needs the phase detector)
- fault: least_mtbf_reported_as_greatest — not built yet (needs the metastability report over corners)
