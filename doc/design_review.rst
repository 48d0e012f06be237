Design review
=============

The plan of the bank (Yancap architecture) was reviewed before any design work, and the plan was corrected for every finding. The findings and the corrected plan are recorded in the Design review of the first plan, beside the architecture. This page keeps the findings, what was done about each, and the test or run of this project that covers it.

The failing cases of the first table are quoted from that review. Their figures (8.1 V across M1, C(0) of 172 and 708 fF, the ratios 6.5 and 2.55, Q(255) of 14 and 13.8, 6.0 s for 256 operating points, the stop at 0.36 ns) come from the reviewers' own probes of the plan, not from a run of this project. Every figure that a run of ours made names that run.

Of the plan, the switch column ``dtc_switch`` and the unit cell ``dtc_cell_32`` are built so far (Yancap architecture, Order of work, steps 1 to 4). Both are laid out by our compiler, have no violation in the kit's DRC deck and match their schematics in LVS in the sign-off run of CI, and both are signed off on an extraction with wire resistance that ``make`` saves. Their wells includes are written from the GDS and, for the extraction, spread over its body pieces. The unit cell's stress bench loads that include through the ``[spice] include`` of ``signoff/dtc8.toml`` and runs on the extraction at all five corners in every sign-off run. The bias study behind the cell's operating point is in ``doc/bias.md``. Every other covering test or run below is not built yet, and the step of the order of work that will build it is named.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With every isolation ring tied to VDDH, the p-well junctions hold the bodies at AC ground. An MSB cell at tt and code 0 then puts 8.1 V peak across M1 at 8 V on A, and its body-drain junction conducts.
     - high
     - Each ring is fed from VDDH through its own resistor, C_C is graded with the largest at M1, and G_OFF and SD_OFF come from a stress study.
     - Stress bench of the unit cell (step 2, built), with the rows cell_vds, cell_vgd, cell_forward and cell_reverse at five corners on the extracted cell. At the chosen point, extracted with wire resistance and resistor bodies, the worst peak abs Vds is 2.42 V and abs Vgd 2.88 V (``bash benches/study.sh designs/study/e14_cc_112_15.toml 5``, ``doc/bias.md``). The stress bench of the bank (step 10) is not built yet.
   * - Only the stress bench loaded the well junctions. At ss and 85 C they raise C(0) from 172 fF to 708 fF and take the ratio from 6.5 to 2.55, so ratio, Q, steps and the model were signed off without their largest OFF load.
     - high
     - Every bench loads a wells include written from the drawn GDS, one kit isolbox per well on the hierarchical body and ring nets, and checks the DC level of each net it reaches. The sign-off tool does not know the isolbox, so ``dtc_well`` keeps that gap in view with the kit's KLayout LVS deck as our own check.
     - Step 1, built. The wells include is written from the GDS and held to it by ``tests/test_wells.py``. Every bench of the unit cell, in ``make sim`` and under ``signoff``, loads it and checks the DC level at every isolbox it reaches, so a misspelt net fails the run (``tests/test_switch_sim.py``). ``dtc_well`` stands in ``signoff/pending`` with two tool rows, and ``make check`` runs the kit's KLayout LVS deck on it (``scripts/well_lvs.sh``). The include holds the wells of ``dtc_cell_32`` only, so a bench of another cell needs its own first (``brief:wells_in_signoff``).
   * - With a fed ring and G_OFF at 0 V, the body-drain junction of M1 is forward-biased by 0.8 V at each negative peak. The isolbox model is written for reverse bias and has no vertical NPN.
     - medium
     - Our own rows hold every S/D-to-body and well junction below 0.3 V forward and 9.0 V reverse at 8 V peak at every corner. A breach is a design failure.
     - Junction figures of the unit cell's stress bench and the rows cell_forward and cell_reverse (step 2, built). At the chosen point the largest forward bias is +0.07 V and the largest reverse bias 6.70 V (``bash benches/study.sh designs/study/e14_cc_112_15.toml 5``). Those of the bank (step 10) are not built yet.
   * - The Q budget had no bias resistor loss. With 13 resistors of 50 kOhm per cell a schematic bank gave Q(255) of 14 at tt and 13.8 at ss and 85 C, and the plan took R_on W as twice the kit's 1.38 kOhm um.
     - high
     - Q is budgeted as wC_max over the sum of cell conductances, with resistor values per role and weight or chained, and rhigh where rppd is too large. Case 1 below changes this budget again.
     - R_on W of 1.384 kOhm um per device from the ``make sim`` bench of ``dtc_switch`` at tt (built). The Q budget of the unit cell with its hand-calculation tests, each bias resistor a chain of kit segments, held within 10% to ``benches/cell_cv.sp`` at tt on the schematic and on the extraction with wire resistance by ``tests/test_budget.py`` (built, ``doc/budgets.md``, ``doc/losses.md``). The cv bench of the bank at five corners (step 8) is not built yet.
   * - The settling time constant was understated tenfold. A 475 um device has 0.73 pF of gate, so 100 kOhm of R_G gives 73 ns, and about 140 ns with the shared charge at the wcs resistor corner. 5.5 time constants use 800 ns of the 1 us limit.
     - medium
     - R_G is sized per weight from C_gg, together with the Q budget. Case 3 below adds the SD lines to this budget.
     - The settling budget of the unit cell with its hand-calculation tests, held within 20% to ``benches/cell_settle.sp`` on the schematic at tt by ``tests/test_budget.py`` (built, ``doc/budgets.md``). The driver's part (step 11) and the settle bench of ``dtc8`` (step 12) are not built yet.
   * - Without shunts to ground, M1 stays under 2.6 V with its C_C removed unless C_C is so large that the ratio is already below 2.5, so the coupling-capacitor fault may go uncaught. The Vgd half of its entry never trips.
     - high
     - One fault entry against stress_vds, sized with the real well shunts. If the final design passes without the top C_C, the entry stays and the miss is listed. The design is never weakened to catch it.
     - Fault run of step 10. Not built yet.
   * - Under a layout fault only nets labelled in the top cell can be probed. The stress bench reads about 156 inner nets, so its fault run would be void.
     - medium
     - Every probed net carries a unique label in the top cell of ``dtc_bank``.
     - The unit cell labels every probed net in its top cell (``n0`` to ``n4``, gates, bodies and rings, held by ``tests/test_wells.py``). The bank's labels (step 8) and the fault run (step 10) are not built yet.
   * - The steps row does not fit CI. 256 operating points took 6.0 s on one thread on the schematic bank, so 40 samples at 5 corners cost 20 CPU minutes before the step fault repeats them.
     - high
     - 13 runs per sample combined by superposition, with direct runs at 32 fixed codes that hold the superposition error below 0.05 LSB.
     - Steps bench and its hand case in pytest (step 9). Not built yet.
   * - On a fresh clone ``make`` has no extracted table for the Verilog-A model, so it fails or reads the committed model, and the rebuilt check is circular.
     - high
     - ``make table`` runs the cv bench in the sign-off tool and writes a committed table, the views are built from it, and the model bench on the fresh extraction catches a stale table.
     - Step 13. Not built yet.
   * - A full 8 V tone from time zero with a fed ring stops at 0.36 ns with a timestep error at the body node. With tied rings at 27 C and -40 C the wells reach breakdown and draw tens of microamps from VDDH.
     - medium
     - Large-signal benches ramp the tone over 60 ns, measure in a later window, and print the change between two windows to show that the self-bias has settled.
     - The unit cell's stress bench ramps over 1 ns from a start that a first short run of the same cell and corner sets, runs to 100 ns, and holds the change between its last two 20 ns windows to 2 mV in the row cell_settled. The 1 ns ramp converged at all five corners with the fed rings of the built cell. The two-tone bench starts the same way and prints its own change between windows (steps 2 and 3, built; ``doc/benches.md``). The bank's stress bench (step 10) and the iip3 bench (step 14) are not built yet.

Cases from a second review
--------------------------

Three cases were filed against the corrected plan. Each was run as one short ngspice run, and the parts of the plan that they touch are not built yet, so each verdict comes with the rule that those parts must follow.

.. list-table::
   :header-rows: 1
   :widths: 22 28 10 40

   * - Case
     - Our result
     - Verdict
     - What is done
   * - Case 1. A bias resistor is an RC line at 2 GHz, so its loss is far above 1/R and the lumped kit model hides it.
     - 200 kOhm of rppd (0.5 um) looks like 29.4 kOhm at 2 GHz as 40 RC sections, and 112.6 kOhm in the kit model. Rhigh gives 73.2 and 191.4 kOhm.
     - holds
     - Every bias resistor is drawn as a chain of ten 10 kOhm rhigh segments, each its own device in layout and schematic, so that the extraction holds the line (step 4, built). In ngspice at tt the chain loads its node like 69.91 kOhm at 2 GHz and the 100 kOhm serpentine that the cell drew before like 99.38 kOhm (``case1_cell_chain_rp_kohm`` and ``case1_cell_single_rp_kohm`` of ``bash benches/studies/run.sh``), and the budget's chain model gives the same. The chains took Q ON of the extracted cell from 12.63 to 12.34 at tt (``doc/losses.md``).
   * - Case 2. SD_OFF from a diode stack drifts by about +0.47 V at -40 C and -0.4 V at 85 C.
     - Four diode-connected sg13_hv_nmos fed through 450 kOhm give 2.398 V at 27 C, +0.157 V at -40 C and -0.159 V at 85 C. The feed current reaches 2.33 uA at 85 C.
     - holds in part
     - The drift is real but about a third of the case's figure. The bank benches take G and SD levels as measured on the extracted ``dtc8`` at the same corner and temperature, and fail when a level is missing. The stress and junction rows must hold over an SD_OFF tolerance budgeted from the reference's spread, and the iq bench counts the reference at 85 C (steps 10 and 11). Not built yet, listed as ``brief:sd_off_levels``.
   * - Case 3. An SD_OFF source inside the 2 uA budget cannot charge the SD lines of the bank within 1 us.
     - 4.5 pF reaches 1.29 V at 1 us through 450 kOhm from 3.3 V, and 1.18 V from a 2.4 V divider. Within 1% of 2.4 V takes 2.58 us and 6.78 us.
     - holds
     - The SD_OFF stage sources a large current only while the lines charge and falls back to its standing current once they arrive. Its charge and output resistance enter the settling budget, and the settle bench runs with that stage (steps 11 and 12). Not built yet, listed as ``brief:sd_off_charging``.

Every figure in this section comes from ``bash benches/studies/run.sh``, run from the repository root with ngspice 45. It runs the three decks in ``benches/studies/``, each in its own folder under ``build/studies/`` with one thread, prints every figure as ``name = value``, and fails when ngspice fails or a figure is missing. ``tests/test_studies.py`` runs it again and holds the figures to the closed forms below.

Case 1, bias resistor as an RC line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck ``benches/studies/case1_rc_line.sp`` (cornerRES.lib, res_typ). Each resistor is 200 kOhm and 0.5 um wide, with its far end and body AC-grounded. The kit rppd is 393.6 um long and the kit rhigh 61.67 um, which gives 200.0 kOhm in the kit model. The sections are ideal resistors and capacitors whose total capacitance comes from the kit's formula (90 aF/um2 over the area and 25 aF/um over the perimeter, head included), and it matches the kit model's own body capacitance.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Body C
     - 1/Re(Y), kit model
     - 1/Re(Y), 20 sections
     - 1/Re(Y), 40 sections
     - 1/Re(Y), closed form
     - Im(Y)/w, kit and 40 sections
   * - rppd
     - 37.5 fF
     - 112.6 kOhm
     - 30.0 kOhm
     - 29.4 kOhm
     - 29.1 kOhm
     - 18.7 and 2.75 fF
   * - rhigh
     - 5.97 fF
     - 191.4 kOhm
     - 73.4 kOhm
     - 73.2 kOhm
     - 73.1 kOhm
     - 2.98 and 1.10 fF

The closed form is that of a uniform line, Y = sqrt(jwc/r) coth(sqrt(jwcr) L), written here with the totals R = rL and C = cL:

.. code-block:: python

   import numpy as np
   w = 2 * np.pi * 2e9
   for name, c in (("rppd", 37.50e-15), ("rhigh", 5.965e-15)):
       y = np.sqrt(1j * w * c / 200e3) / np.tanh(np.sqrt(1j * w * c * 200e3))
       print(name, 1e-3 / y.real, 1e15 * y.imag / w)

The 40 sections agree with it within 0.8%, and the test holds them to 1.5%. The 20 sections of 10 kOhm read 3.0% high on rppd, which is the error that a bench keeps under the rule above.

- sqrt(wRC) is 9.7 for the rppd and 3.9 for the rhigh, so both are long lines at 2 GHz. Re(Y) then tends to sqrt(wc/2r), which depends on width and sheet resistance but not on length, so a longer resistor buys no Q.
- The kit model puts half the body capacitance at each end. Its 112.6 kOhm is 1/R plus the 70 Ohm contact in series with the near half (112.5 kOhm from that expression), and its input capacitance is about seven times that of the line.
- The case gave 66 kOhm for rhigh, and we get 73 kOhm.

No Q bench was run for this case. The plan's review quotes Q(255) of 14 with 50 kOhm lumped resistors (a reviewers' probe, not a run of ours), so bias resistors that each load their node like 29 kOhm would take Q below 12 unless the resistor plan changes.

Case 2, SD_OFF from a diode stack
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck ``benches/studies/case2_sd_reference.sp`` (cornerMOShv.lib, mos_tt, and cornerRES.lib, res_typ). The stack is four diode-connected sg13_hv_nmos (W 10 um, L 0.45 um), each with its body tied to its own source as in an isolated p-well. The isolbox itself is not in the deck, so its leakage is not counted. It is fed from 3.3 V through a kit rppd of 450 kOhm (0.5 by 885.9 um). The kit's diode models are written for reverse bias only, so no kit diode was used in forward bias.

.. list-table::
   :header-rows: 1

   * - Temperature
     - SD_OFF
     - Change from 27 C
     - Current from 3.3 V
   * - -40 C
     - 2.556 V
     - +0.157 V
     - 1.67 uA
   * - 27 C
     - 2.398 V
     - 0
     - 2.00 uA
   * - 85 C
     - 2.239 V
     - -0.159 V
     - 2.33 uA

The stack moves by about 0.6 to 0.7 mV/K per device, against the 1.75 mV/K per drop that the case assumed. The current matches (3.3 V - SD_OFF) over the feed resistor with the kit's rppd temperature coefficients within 0.5%. Note that a reference sized for 2 uA at 27 C takes 2.33 uA at 85 C by itself, which is over the static current limit before any shifter or well leakage.

Case 3, charging the SD lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck ``benches/studies/case3_sd_charging.sp``, ideal elements only. The load is the 4.5 pF of the case. The plan's 7 MSB and 5 LSB cells hold about the same before junctions (4.46 pF from 2 x 280 fF per MSB cell and 31/32 of that across the LSB cells). Two sources charge it from 0 V:

- 450 kOhm from 3.3 V, which is a shunt stack before it conducts
- the Thevenin model of a divider that draws 2 uA and settles at 2.4 V (450 kOhm over 1.2 MOhm), which is 2.4 V behind 327.3 kOhm

.. list-table::
   :header-rows: 1

   * - Source
     - Time constant
     - V at 1 us, run
     - V at 1 us, closed form
     - Time to 2.376 V, run
     - Time to 2.376 V, closed form
   * - 450 kOhm from 3.3 V
     - 2.025 us
     - 1.286 V
     - 3.3 (1 - exp(-1/2.025)) = 1.286 V
     - 2.578 us
     - 2.025 ln(3.3/0.924) = 2.578 us
   * - 2.4 V behind 327.3 kOhm
     - 1.473 us
     - 1.183 V
     - 2.4 (1 - exp(-1/1.473)) = 1.183 V
     - 6.782 us
     - 1.473 ln(100) = 6.782 us

Both are lower bounds. A shunt stack starts to draw current below 2.4 V, and the junctions of the cells add to the load. The whole code change has 1 us to settle, and the gate charge already takes 800 ns of it.

Cases from the review of the unit cell
--------------------------------------

The unit cell, once built and signed off, was reviewed again, and three cases were added to the Design review of the first plan (cases 14 to 16). The figures quoted in the failing cases were made by that review with a copy of our sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sign-off extraction holds no wire resistance (``parasitics = "c"``), so Q ON of the extracted cell (13.0 at ss_hot) leaves out the comb, the MIM plates and the routing. With ``"rc"`` the review measured 10.7 at tt, 8.8 at ss_hot and 10.4 at ff_hot.
     - high
     - Every RF cell is extracted with ``parasitics = "rc"``, the well junctions are spread over the body pieces, and the comb and the body taps are drawn for low resistance.
     - Step 4, built. Both RF cells are extracted with ``parasitics = "rc"`` in every sign-off run, and each p-well junction is spread over the body pieces under the fingers. Step 5 redrew the comb: Metal2 straps over the half of each finger next to its bar, and Metal4 and Metal5 over the bars between wells. The extracted comb now agrees with the hand figure of its metal within 2% (4.98 against 5.02 Ohm over the stack), where whole straps read 8.56 against 5.67 Ohm, and ``tool:comb_extraction`` has left ``signoff/pending``. A second body tap was drawn and measured, and not taken. Q ON of the chosen cell is 15.46 at tt and 12.35 at ss_hot with the resistor bodies (case 17 below, ``doc/losses.md``, ``doc/bias.md``).
   * - The cell's worst ratio of 2.58 (ff_hot) leaves a bank of seven such cells with binary cells of ratio 2.2 at 2.49 with 2% of routing, under the limit of 2.5.
     - high
     - A cell ratio of 2.75 and Q ON of 13.5 at every corner are the targets of the next cell, with the Q-ratio frontier as its record.
     - Step 5, built as far as the study goes. ``doc/bias.md`` (Margin for the bank) records the levers as five-corner attempts on the extraction, the frontier of Q ON against ratio at five C_U, and the chosen point, C_U of 262 fF, with a worst ratio of 2.665 (ff_hot) and a worst Q ON of 13.18 (ss_hot), margins of -3.1% and -2.4%, on the netlist without the resistor bodies. With the bodies and C_C chosen again (case 17 below) they are 2.727 and 12.35, margins of -0.8% and -8.5%. Neither target is met at once; the comb is what the figure of merit lacks. The settling target stands as the row ``cell_settle_tau``. The bank budget of step 7 is not built yet.
   * - The sizing row is set by the NBL junction above about 115 um, so the crossing lies where Q ON at ss_hot is near 10. The sign-off bench printed an unmeasured 2 when its bracket held no crossing, and the netlister shorted M5 of a 5-device stack.
     - medium
     - The junction analysis goes into ``doc/sizing.md`` with its runs. The sign-off bench widens its bracket one sweep point at a time until it holds the crossing, and fails when the whole sweep holds none. The compiler follows the device count, and the description takes four devices only, because every bench probes four.
     - ``doc/sizing.md`` (junction table and its command), ``tests/test_sizing.py`` (bracket widening), ``tests/test_build.py`` (a column of 3 and 5 devices, and the refusal of those counts). The row stays in ``signoff/pending`` with its best figure.

Cases from the third review
---------------------------

The third review was made once the unit cell was signed off, and added cases 17 to 25 to the Design review of the first plan. The figures quoted in the failing cases were made by that review with copies of our saved extraction and sign-off configuration. Cases 17, 19 and 20 are covered below. Cases 18 and 21 to 25 are not covered yet, and the steps of the order of work that take them up are named in the plan.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Case 17. signoff writes every extracted rhigh with ``postsim=1``, which takes the body capacitance out of the kit's model, and Magic keeps that capacitance on a node of the body that touches no device, so about 61 fF of the unit cell loads nothing. With the bodies, Q ON falls from 16.79 to 15.46 at tt and from 13.17 to 12.35 at ss_hot, and cell_vgd rises to 3.022 V at ff_hot, over its 3.0 V limit.
     - high
     - ``make`` saves Magic's extraction in ``build/pex/magic`` and writes a copy with ``postsim=0`` on every kit resistor into ``build/pex/extracted``, which ``signoff/dtc8.toml`` names as ``extracted``. The defect stands as ``tool:resistor_bodies`` in ``signoff/pending``. C_C was chosen again on the new netlist (112/15/15/15 fF, M1 to M4), and every stress row holds at five corners.
     - ``tests/test_bodies.py`` (the copy differs from Magic's only in its switches and one comment line; an unreadable resistor line, a resistor without the switch and a netlist without resistors fail). ``tests/test_body_cap.py`` holds the hand figures of one segment to an AC run (0.391 and 0.030 fF) and to Magic's rules. ``doc/losses.md`` (Resistor bodies) lists the switch of every kit device, and ``doc/bias.md`` (Coupling capacitors with the resistor bodies) the attempts, from ``bash benches/study.sh designs/study/e14_cc_112_15.toml 5``: cell_vgd 2.88 V (ff_hot), cell_vds 2.42 V (ss_cold), worst ratio 2.727 (ff_hot) and worst Q ON 12.35 (ss_hot). Every sign-off run in CI measures these rows on the copy. The MOS fingers' ``pre_layout=0`` is a switch of the same kind whose effect is not settled, and it stands as ``tool:mos_pre_layout``.
   * - Case 20. The strict xfail of ``miss:budget_extracted`` named no exception, so a crash counted as the expected failure. ``make sim`` stopped at the Q figure and never compared tau, and its budget step read the default description whatever ``DESIGN`` said.
     - medium
     - The test asserts the difference against the tolerance. With the resistor bodies the budget agrees with the extraction (Q ON 14.41 against 15.46 at tt, -6.8% within 10%), so the test passes and ``miss:budget_extracted`` has left ``signoff/pending``. The budget command prints both comparisons before it fails on either, and ``make sim`` passes ``--design $(DESIGN)`` to both budget steps.
     - ``tests/test_budget.py``: ``test_q_budget_matches_the_extracted_cell``, ``test_command_prints_both_comparisons_and_fails_on_either`` (Q missed and tau met, and the other way round), ``test_make_gives_both_budgets_the_description`` and ``test_hand_comb_follows_the_description`` (5.024 Ohm for dtc8 and 5.388 Ohm for a21).
   * - Case 19. One operating point and AC point of the extracted unit cell took 0.9 s and the stress transient 346 s a corner, and N copies of the cell grew as N^1.8 for op plus ac and N^1.06 for the transient, so a bank of 12 cells would need about 38 minutes for cv, 4 hours for stress and 35 hours for steps on two cores. Without nodesets the cell found another ON point at ss_cold (C_on 188.04 fF against 175.08).
     - high
     - ``noopiter`` in ``[spice] options`` and ``benches/.spiceinit``. Nodesets only on the bodies and rings of ``cell_cv``, where the false ON point is seen. Both states of a cv run in one netlist load by ``alter``. The stress and two-tone transients ramp over 1 ns from a start that a first short run sets (``.ic`` of the 17 nets behind bias resistors), and the stress post refines each crest between samples, which allows a 20 ps step. The sizing bench leaves the extracted cell to ``make sim`` and holds the chosen width to the fingers of the extraction that signoff hands it. The bank's benches are planned from a cost model measured on copies of the cell.
     - ``doc/benches.md``. The figures of every bench of the unit cell against the old benches at five corners on one extraction: cv to 11 digits, settle to 11 digits, stress within 4.2 mV of the 400 ns run, IM3 within 0.022 dB and the sizing figure within 0.0025 steps. The sign-off benches took 393 s against 1355 s side by side on two cores of this machine. ``tests/test_bench_start.py`` keeps the false ON point (the wells check stops the cv deck at ss_cold without the nodesets) and a stress start 50 mV off, which fails the settling row. ``tests/test_stress.py`` holds the crest refinement to a sampled sine in both directions, an uneven step and the deck's own measure. The cost model of N copies and the bank's plan are in ``doc/benches.md``, Cost of the bank.
