# agate-ladder

agate-ladder models the long wires of a sky130 design (clock, reset and bus spines of 500 to 8000 µm) so that their inductance, the skin-effect change of R and L, and the loss in the silicon under the oxide are kept. RC-only SPEF drops all three, and Elmore delay is then optimistic or pessimistic depending on the driver.

We describe each metal layer as a shielded spine: the signal runs between two VSS returns of its own width, at twice the layer's minimum spacing, on the same layer, over the oxide and a lossy silicon slab (εr 11.9, 10 Ω·cm). The layer data are the kit's own, read at run time from the Magic tech file under `$PDK_ROOT`, with the technology LEF printed beside them. The Magic variants hold the spread of R and C at room temperature, so at each corner the wire sheet resistance is multiplied by 1 + tc1 ΔT + tc2 ΔT², with tc1, tc2 and tnom read from the kit's SPICE models of the metal resistors (sky130_fd_pr__res_generic_m1 to _m5) and ΔT the corner's temperature less tnom. For met5 that is 1.2413 at 100 °C and 0.7513 at −40 °C. The silicon keeps the paper's 10 Ω·cm and the oxide its εr of 4.1 at every corner. The series branch is a filament model of signal, returns and silicon with its partial inductances, and the shunt branch is the kit's oxide and sidewall capacitance over a finite-difference mesh of the silicon. ngspice AC runs of one segment give R, L, G and C per unit length from 50 MHz to 40 GHz.

From those we take the lumped cells of "Wideband Lumped Element Model for On-Chip Interconnects on Lossy Silicon Substrate" (Sun et al.), section II, in both the Type-I and Type-II forms, with no optimisation. The limits of eq. 1 and 3 are taken at the band edges. The merged forms of eq. 2 and 4 give the recovery error over the band, which we report next to the paper's figures. Each kind of figure is also held to a hand calculation: R at 50 MHz (with the temperature factor applied by the hand check's own code), C at 50 MHz (from the layer record's own fields), L at 50 MHz on every layer, L at 40 GHz where the metal is thicker than two skin depths, and G at 40 GHz.

The coplanar form with surface inductance that holds L at 40 GHz needs metal thicker than two skin depths, and met1 to met4 are thinner (met3 and met4 are 0.845 µm against 2δ of 0.99 µm at tt and 1.22 µm at ss, and only at ff, where 2δ is 0.78 µm, are they thicker). There the coplanar form reads 23.6 % off, because it holds only for metal well past two skin depths, so loop_inductance holds met5 alone, as its locked row names. Every line's L at 50 MHz is therefore held to a closed form of its own, where the current is uniform: the loop inductance of the signal and its two returns as bars of width w and the layer's thickness, each with uniform current, from their partial self and mutual inductances by the geometric mean distance (Grover's formula for a bar with itself, and the corner sum of the fourfold integral of ln r for two bars). For met1 at minimum width that is 0.3452 µH/m. The closed form has its own copy of μ0 and its own bar code and never calls the filament model's partial inductance, so a slip there moves the model and not the check. At 50 MHz some of the return current flows in the silicon. The returns and the slab share it as their resistances, because ωL of the loop is at most 2.2e-3 of the returns' R on met1 to met4 at minimum width (where it reaches 7 %, on met5 at 4 µm, the share is under 0.35 %), so the silicon carries R_returns / (R_returns + R_slab) of it: 8.1 % on met1 at minimum width at tt and at most 11.3 % (met1 at ss). A share x moves L by a x + b x², with a and b from the same bars and the slab as a fourth bar of uniform current. b is the loop inductance of the returns against the slab and positive, so for every share from none to the line's own the silicon can only lower L, and by at most 1.34 % (met1 and met2 at minimum width), 0.76 % on met3 and met4 and 0.14 % on met5. The row low_inductance allows 1.4 %, and the line bench notes each line's share and range. The filament model gives 1.26 % on met1 at tt, within 2e-5 of a x + b x² at its share.

For whole lines, both branches of a segment are reduced exactly to Foster forms from the eigenvalues of the filament matrices and of the silicon mesh (series R0 and L∞ with parallel R-L sections, and C∞ with series R-C branches). The truncation has a budget of 1e-5 of the response over the band, and each change costs its largest effect over the band. Branches whose poles lie above 100 times the top of the band are folded into L∞ or C∞ first, cheapest first, and then branches whose effect is small are dropped, folded into R0, L∞ or C∞, or merged, cheapest first. A change is taken only while the summed cost stays within the budget, so a far branch whose fold the budget cannot pay for is kept. The sum bounds the truncation error, which is printed with the branch counts and must stay below 1e-4. Folding every far pole of met3 at minimum width at ss would cost 1.145e-4 alone. Within the budget 24 of its 27 far poles are folded, and 3 of 38 sections are kept, 9.6e-6 off the full form. At tt met1 at minimum width keeps 2 of 47 series sections, met5 at 4 µm 17 of 104 and 2 of 22 shunt branches. The fine line is M symmetric segments of these forms (half a shunt, the series branch, half a shunt).

The written ladder is N symmetric π cells of the lumped cell, and the paper's series-then-shunt cell is studied beside it. N comes from the ladder's own convergence in both domains. The cascade study runs at tt behind the strongest driver of the sample, the one whose output devices are widest (agate_buf_32 in both samples), with agate_inv_4 loading at transistor level. At each studied length N_f is the smallest of 1, 2, 4, ..., 1024 cells whose S11 and S21 (50 Ω ports) lie within 0.01 of twice as many cells at every band point, and N_t the smallest whose far-end delay and slew lie within 1 % of twice as many. The written N is max(2, N_t, N_f), the largest of Type-I's and Type-II's. A ladder written from N_t alone would serve the far end behind our drivers and little else: met5 at 4 µm and 8000 µm got 2 cells of 4000 µm, whose S21 from 10 GHz lay 0.33 from the fine line at ff (0.24 at tt). N_f is at least four times N_t on every studied line, so in practice N grows in proportion to the length, with cells of 31.25 µm on met1 at 0.14 µm and 125 µm on met5. Between two studied lengths the rule divides the length by the shorter cell of its two neighbours, rounds up and takes at least their larger N_t. Past the longest studied length it keeps that length's cell, and below the shortest it takes the shortest's count. The committed rule `agate_ladder/data/cascade_rule.toml` holds N, N_t and the fine line's M at each studied length of every line of the default sample and names the study's driver. It was renewed, with `doc/results.md`, by one run of the main job on the default sample (`python -m agate_ladder run --jobs 6 --out build/lines_default --lib build/lib_default --report doc/results.md --rule agate_ladder/data/cascade_rule.toml`) at commit 7683d86, with no uncommitted changes, and both name that run. Its kit check section was then renewed from the signoff report of the `.ci/run` at e5f5d55. The ladder, driven-line and solver benches stop when their sample holds a stronger driver than that. `python -m agate_ladder study --rule agate_ladder/data/cascade_rule.toml` renews it without the rest of the main job. The fine line's M at a studied length is the larger of 2N and its own count, which starts at 8 segments and is doubled until M and 2M agree within 1e-3 in S11 and S21 and within 0.1 % in far-end delay and slew. At any other length the fine line takes segments no longer than the shortest of the committed rule, also in a main job whose sample gives it a rule of its own, so that the main job and signoff's benches build the same fine lines. The main job holds the written ladders of every studied length at every corner to the bound of ladder_playback (S21 from 10 GHz against the fine line, both from ngspice AC), writes those that meet it into `--lib`/ladders/CORNER/, and leaves out any that misses, which must then stand on the pending list as `ladder:LINE:LENGTH:CORNER`. The driver cells are our own, in `cells/`, built from sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt with the device widths of the kit's hd inverter and buffer of drive 1 and N fingers of the output stage at drive N. The inverters have drives 1 to 8 and the buffers 1 to 32. One first-stage finger is far too weak for 16 or 32 output fingers, so the clock buffers agate_buf_16 and agate_buf_32 have four and eight fingers of the first stage, which keeps their internal fanout at four. The study, its counts beside the paper's 4 cells at 500 µm and 32 at 8000 µm, and the model's own error against the fine line are in `doc/results.md`.

The drivers are characterised as NLDM Liberty at tt, ss and ff with the kit's thresholds (50 % delay, 20 % to 80 % slew). Each grid point is one transient with a rising and a falling input ramp, and the points of each round of a (cell, corner) run in one ngspice process. ngspice chooses every step from its truncation error, with trtol at 0.02 in place of its default of 7 and no step longer than a twentieth of the half window, so the edges get short steps and the settled parts of the window long ones. On the 7 × 7 grids of agate_buf_8 and agate_inv_4 at tt every delay and transition then lies within 0.32 % or 0.32 ps of runs at a fixed step of 1/10000 of the half window, with a median of 290 to 350 steps a point. The fixed step of 1/1000 of the half window that we used before took 2050 steps a point and lay within 0.35 % or 0.35 ps, and `tests/test_charact_grid.py` holds both grids within 0.5 % or 0.5 ps of a fixture made with it. Every deck of the project loads the kit's device models as the cards of the corner's section of the kit's model library, written out with whole paths as signoff writes them. A `.lib` line makes ngspice read every section of the library, about 10 s a process, while the cards of one section load in 0.4 s and give the same waveforms to the last bit, which a test checks. Each cell has a role in `signoff/sample.toml`: a driver's load axis reaches the longest spine's capacitance, a receiver's (agate_inv_4) slew axis the largest far-end slew of the sampled lines, and logic cells (agate_nand2_1, agate_nor2_1, which ABC needs) keep ordinary axes. A 7 × 7 grid gains the midpoints of its intervals where bilinear interpolation misses the simulated midpoint by more than the larger of 5 % and 2 ps, round after round, until every midpoint meets that bound, or until the next round would give an axis more than 48 points or split an interval finer than the six digits that the Liberty file writes. The receiver takes the most rounds: the fall delay of agate_inv_4 crosses zero at input slews of 8 to 23 ns and bends with the load there, so on the CI sample it ends on 23 to 29 points an axis after four or five rounds. A (cell, corner) that still misses goes into no library. The run names it with its worst midpoint and its row on the pending list (`charact:CELL:CORNER`), and the main job and `python -m agate_ladder.charact` both exit with status 2 when such a result has no row, or when a row stands on a result that meets the bound. The rest of the main job goes on without it, so the departure report leaves out the points that need it and names them. Each finished (cell, corner) is kept in `build/cache/charact` under a hash of the deck of its starting grid (netlist, device models, corner, step limit, tolerances and ngspice's version), its axes and limits, and the characteriser's source, so a cut run reads its finished cells back. An entry that does not read fails the job and has to be deleted. The same characteriser runs on the kit's own hd inverters and buffers, from the kit's plain SPICE, so that signoff can hold our tables to the kit's. The Verilog models in `verilog/` are functional, and the main job adds a specify block from the tt tables to each. `doc/results.md` gives the axes, the grids and the kit check's medians.

Each line is then driven at transistor level at tt, ss and ff. An ideal ramp feeds agate_buf_2, which drives the driver cell, and the input of agate_inv_4 loads the far end. One run holds a rising and a falling edge, and its window is sized for each line and corner from an Elmore estimate whose driver resistance errs high, so the far end must lie within 0.1 % of the rail before the second edge and at the end, or the run fails. The fine line and the written ladder run in two decks that differ only in the line. Far-end delay runs from 50 % at the driver's input to 50 % at the far end, and slew from 20 % to 80 %, with the far end's sense taken from the driver's function. The points that the cascade rule never saw (700, 1500, 3000 and 6000 µm behind agate_inv_2 and agate_buf_4) form the accuracy gate, and the worst of their errors over the larger of 5 % and 2 ps must stay within 100 %. At those lengths the fine line takes segments no longer than the shortest that converged at a studied length (met1 at 0.14 µm: 384 at 6000 µm). The default sample also drives its clock lines (`[clock]` in `signoff/sample.toml`) at tt alone: met5 at minimum width and at 4 µm, at 2000, 4000 and 8000 µm, behind agate_buf_16 and agate_buf_32. These points are run and compared exactly as the others, and they join the driven-line table and the departure table. A point that the studied lengths already drive behind the study's driver (met5 at 8000 µm behind agate_buf_32) is run once. The CI sample has no clock lines. Every driven deck's waveforms are kept in `build/cache/driven` under a hash of the deck, in which each included file enters by its content and ngspice's version is part of the key, so a rerun or a planted fault that leaves a deck unchanged reads the waveforms back instead of running ngspice. The one-segment AC decks and the ladder bench's two-port runs are kept the same way in `build/cache/ac`, so signoff's benches read the main job's runs back. CI starts from an empty `build/`. `doc/results.md` gives every driven point and a hand check of the far-end delay against the closed form of a driven distributed RC line. The hand check runs after characterisation and takes agate_inv_4's pin capacitance from the run's own tt Liberty, so a run whose library lacks agate_inv_4 at tt leaves it out and says so.

The RC part of each written ladder is what an RC-only flow sees: the kit's signal resistance (sheet resistance over w at the corner's temperature, so without the returns and the silicon) and C at 50 MHz, in the ladder's N cells. It is written as SPEF with the driver's and receiver's pins (`agate_ladder/views/spef.py`) and timed by OpenSTA (`sta/spine_rc.tcl`) with the drivers' Liberty of the same run, at the input slew that the driver sees in the transistor runs. OpenSTA reduces the tree to a π model at the driver, finds an effective capacitance for the Liberty lookup and takes the wire delay from the Elmore delay of the whole tree. The main job sets four delays of every driven point side by side, all from 50 % at the driver's input: the lumped model (the written ladder behind the transistor driver), RC-only in OpenSTA, RC-only in ngspice (the RC part behind the same transistor driver), and Elmore. The Elmore figure is what an RC-only flow with Elmore wire delay gives: the driver's Liberty delay at the total load (line and receiver pin) and the input slew of the transistor run, plus the first moment of the RC part, Σ R_k C_k with C_k the capacitance downstream of cell k, receiver pin included. With no wire resistance it is exactly the Liberty lookup. `doc/results.md` gives the departures from the lumped model and marks the points where the fine line agrees with the lumped model and an RC-only result does not. The run's plots folder holds them as heat maps (`departure_CORNER.png`), with a row of panels for each far-end edge, one colour scale for all panels of a corner, and the RC-only results of the marked points boxed. A point whose driver the run did not characterise is left out and named.

Our own transient solver (`agate_ladder/timing/solver.py`) solves a written ladder exactly, driven by a piecewise-linear source behind a resistance and loaded by a capacitor. It builds the modified nodal equations C dx/dt + G x = b u(t), folds the nodes without capacitance into the rest, and diagonalises the state matrix once, with SciPy's dense eigendecomposition for a ladder of up to 32 cells and on a reduced model for a longer one. On each linear piece of the source every mode responds in closed form, an exponential plus a ramp, so the waveform at any time is exact to rounding and there is no time step to choose. Complex poles come in conjugate pairs and are taken as pairs. A pencil that is defective or nearly so would give large modal terms that cancel, so the modes must reproduce the DC gain of both ends and the far end's first moment within 1e-6 of the matrices' own (the written ladders give 1e-11 or less, and a critically damped RLC section 1.2e-8). What is left to choose is where the far end is written, because the delay, the slew and the comparison with ngspice draw straight lines between written points. Within a piece the far end's curvature is at most the sum over the modes of |a_k| |λ_k|² e^(Re λ_k t), where a_k is the mode's share of the far end, so we space the points for a straight line to stay within 1e-4 of the swing and double the spacing each time that sum falls to a quarter. A mode that the far end hardly sees, such as L1/R1 of a met1 cell (0.27 ps), then costs only a few points after each corner of the source. The fraction was set on a sweep against ngspice of the CI sample's ladders (both types at 500 and 8000 µm) with ramps of 1 to 200 ps behind 100 Ω and 1 kΩ into 10 and 100 fF. All 320 runs met both bounds at 1e-3, with the worst edge at 55 % of its bound, and 66 missed at 4e-3. At 1e-4 the worst waveform difference is 0.018 % of the swing, nearly all of it ngspice's own error at the check's 8000 points (0.017 % with the solver written at 1e-8), and the worst edge is 9.4 % of its bound, nearly all of it from the straight lines (under 0.01 % at 1e-8). With ngspice at 64,000 points and the solver written at 1e-8, five of the sweep's runs, the worst of each kind among them, agree within 0.0022 % of the swing and 0.73 % of the edge bound. A run that needs more than 1,000,000 points is refused.

A dense eigendecomposition grows with the cube of the states, and at 128 cells it left the solver only 4 to 5 times faster than an ngspice process. A ladder of more than 32 cells, counted as the nodes with capacitance on its series path from near to far, is therefore first reduced to a two-port model by a rational Krylov projection. The reduction is made of the ladder without its source or load. The near and far nodes are directions of their own in its basis, so the source's conductance and the load capacitor stamp into the reduced matrices exactly, and one reduction serves every source resistance, ramp and load of a sweep. The basis is real and orthonormal and the reduced matrices are V^T G V and V^T C V, so the reduced model stays passive. Beside the two end nodes the basis holds the DC response with the near end held and the far end's first-moment directions, so the reduced model has the whole ladder's DC gains at both ends and its far end's first moment, and the solver holds them to 1e-9 of the whole ladder's own sparse matrices. The other directions are the ladder's responses, with the near end held, at points on the imaginary axis, each found with SciPy's sparse LU. The points lie evenly in log frequency over five decades below 32/t, where t is the source's fastest segment, because behind a fast source the near end sees the ladder's fastest modes (0.13 ps on met1 at 8000 µm). The two ends of that band come first, then midpoints, and the two halves around a midpoint are split again only where the midpoint added a direction. A reduction refuses a source whose fastest segment is shorter than the one that it was built for. For each source and load the order starts at 8 and is doubled, or raised as far as the band gives directions, until neither end moves by 1e-5 of the swing at the written points. Once the order would pass half the states, the whole ladder is solved instead, and so it is as soon as the fall of the move at the last doubling, carried on at the same rate, would reach 1e-5 only past half the states (met5 at 4 µm and 8000 µm moves about a quarter as much at each doubling, so it goes to the whole ladder after order 32 or 64 in place of 128). The points are spread over the band because a fast source excites line resonances far from DC. A projection matched at DC alone (PRIMA) needed an order of 216 on met5 at 4 µm and 8000 µm (64 cells, 258 states) behind 10 Ω and a 10 ps ramp, according to "Design review of the line models", section "Review of the plan change after the third landing".

The solver bench (`python -m agate_ladder bench-solver`) runs the solver and ngspice on the same netlists, once with the check's source (1 kΩ and 50 ps into 10 fF) and once for each point of a sweep of eight sources from 10 Ω and 10 ps to 2 kΩ and 200 ps into the same load. It prints the worst far-end waveform difference over all these runs and the worst delay and slew difference of the check's two edges. The sweep's edges are not compared, because behind a few ohms the far end of a short line rings through the thresholds. Its notes give each ladder's path and its times for a single run, the least of three runs, and for a point of the sweep, from one run of each side, with the whole ngspice process counted. A point of the sweep costs the solver the whole sweep, its one reduction included, over eight, and costs ngspice the mean of its points. A note names every ladder whose point of a sweep runs less than ten times faster than ngspice. In the `.ci/run` of the cost table below (commit e5f5d55, two cores, the written ladders of the committed rule) met1 at 0.14 µm and 8000 µm (256 cells, 770 states) was reduced to order 128 with the check's source and behind 10 Ω and 10 ps and to 64 behind 2 kΩ and 200 ps, and ran 11.5 and 22 times faster than ngspice in a single run (Type-I and Type-II) and 39 and 54 times a point of the sweep. met5 at 4 µm and 8000 µm (64 cells, 258 states) was not reduced: its ends still moved by 3.2e-3 of the swing at order 32 with the check's source and by 0.17 behind 10 Ω and 10 ps, and the orders that it would need lie past half its states, so the whole ladder was solved after orders 8 to 32 (and 64 behind 2 kΩ) had been tried. It ran 11.2 and 9.24 times faster than ngspice in a single run and 16.4 and 18.1 times a point of the sweep. The ladders at 500 µm keep the dense path and ran 23 to 76 times faster in a single run and 33 to 59 times a point of the sweep. These ratios move with the machine's load: on a machine shared with other runs the same bench gave met5 at 8000 µm 2.8 in a single run and 3.5 to 3.8 a point of the sweep at commit 1608733, when every order up to 128 was tried. Over the run's ladders the waveforms agreed within 0.071 % of the swing and the edges within 0.58 % of their bound.

Where inductance starts to matter is found with Thevenin sources in our own solver (`agate_ladder/boundary.py`). The default sample's `[thevenin.default]` table drives every line at 500 to 8000 µm from an ideal ramp of 10, 30, 100 and 200 ps (10 % to 90 %) behind 10 Ω to 2 kΩ into agate_inv_4's pin, at tt. A source behind a few ohms drives harder than any cell of the library, so each point finds its own N by N against 2N from the written count, as the cascade study finds N_t. For each point the solver gives the far-end delay and slew of the written ladder, of its RC part with the kit's signal resistance (RC-only) and of the RC part with the loop resistance at 50 MHz, which tells the returns' share of RC-only's departure from the rest (the inductance, and R rising and L falling with frequency). Elmore is formed as the departure table forms it, with the source's delay into the whole capacitance as one lump in place of the driver's Liberty delay. Delay and slew are read at the far end's first crossings of 50 %, 20 % and 80 %, so that a far end that rings counts from its first arrival. Wherever RC-only departs from the lumped model by more than the larger of 5 % and 2 ps, ngspice runs the fine line (M at least 2N) and the written ladder behind the same source, and a line whose ladder then misses the same bound against the fine line is left out of the written ladders and must stand on the pending list as `strong_drive:LINE`. A whole ladder's modes depend on the source resistance and the load alone, and so do a reduced model's at each order, so the four ramps behind one resistance share them, and a ladder whose reduction once gave up is solved whole for the rest of its sweep. The report (`doc/results.md`) sets the measured boundary of every line beside the window of Ismail, Friedman and Neves, compares one point with the delay formula of Ismail and Friedman, and gives a rule that a designer can apply from R, L and C, the source resistance and the ramp, with every point where it is wrong. The rule and its limits are in `agate_ladder/boundary.py`.

Every ladder that we write is read back from its text by a reader of its own (`agate_ladder/views/readback.py`). It sorts the elements into cells by their node names and holds each element to the extracted cell scaled to ℓ/N, with half shunts at the ends of a π ladder. It also holds the series DC resistance to R_l ℓ and the sum of C1 to C_l ℓ, each to a relative 1e-9. A missing, extra, misplaced or misnamed element, or a line that does not parse, is an error. The ladder bench prints the worst difference of its ladders as `ladder_readback_error` for the row ladder_readback, and the main job and the solver bench stop on a ladder past 1e-9. The driven-line bench only notes the figure, so that a planted fault in the writer still reaches its far-end row.

A driven spine is also written as a Liberty macro, because RC-only SPEF cannot carry its inductance or loss. Library agate_spines holds one cell for each spine, named after its parts: agate_spine_met5_w4_l8000_buf_8 is agate_buf_8 driving met5 at 4 µm over 8000 µm. Pin A is the driver's input, with the driver's capacitances from the drivers' library of the same corner, and Y is the far end. The drivers' characteriser runs the driver with the written Type-I ladder of the line and length, with N and M of the committed cascade rule as signoff's benches take them, and the window adds the line's Elmore time constant (the driver's estimate into the line's capacitance, and the line's resistance into half of it and the load) to the driver's own. A macro's tables are nearly straight in slew and flat in load, while a point of met5 at 8000 µm costs about 1 s, so its grid starts from 5 × 5 points, and the midpoint rounds add points where the bound needs them, as for any cell. The slew axis runs from 10 ps to the largest transition that any cell of the drivers' library gives into pin A over its own slew axis, and the load axis from 0.5 fF to four pins of the receiver, each with 5 % added and rounded up to two digits (1.9 ns, set by agate_inv_4 at ff, and 0.036 pF on the CI sample). The CI sample builds the two macros that signoff judges (`[spines]` in `signoff/sample.toml`), and the default sample also one for every (line, length, driver) that its main job drives. Each finished macro and corner is kept in `build/cache/charact` like any cell. A macro that misses the midpoint bound stands on the pending list as `charact:CELL:CORNER`, and one whose row `spines:liberty:CELL/CORNER/present` stands there is left out of the library by the main job.

For signoff the main job also writes each macro's reference netlist to `build/spines/CORNER/CELL.sp`: the driver, by an include so that signoff takes the file as it is, and the fine line of the rule's M. signoff's arcs check then holds our ladder-made tables to the fine line on and off the grid.

`sta/spine_top.v` holds one path for each of the two sampled macros: an input port, agate_buf_2, the macro, agate_inv_4 and an output port with 10 fF. The main job writes its SDF at each corner (`build/spines/spine_top__CONDITION.sdf`) from the written Liberty files. Each IOPATH delay is the table lookup of its cell at the slew that the stage before gives and the capacitance of the next pin for that edge, by OpenSTA's bilinear rule, and a lookup outside a table's axes stops the run. OpenSTA times the paths three ways: with the macros, with the SDF, and with the driver and the RC-only SPEF of the same line. ngspice runs the same paths at transistor level with the driver and the fine line, from an ideal ramp of 50 ps (30 ps from 20 % to 80 %, which OpenSTA takes as the input transition), with 200 points a half window (1000 moved no delay of the tt paths by more than 0.01 %). Every delay runs from 50 % at the input port to 50 % at the output port. Every table lookup that OpenSTA makes in the three runs is read from its `report_dcalc` and must lie inside the interval of the axis that it used, or the run fails. The path decks are kept in `build/cache/driven`, so the timed-path bench reads the main job's runs back. On the CI sample the worst error against ngspice is 1.42 % with the macros and with the SDF (ff, met1 at 500 µm, output falling), and 1.45 % with the RC-only SPEF, so behind these drivers the RC-only flow times these two spines as well as the macros do.

What is not built yet stands in `signoff/pending`.

## Set-up

On a fresh machine with ngspice, OpenSTA (`sta`), Yosys, Icarus Verilog (`iverilog`), `signoff` and the sky130A kit under `$PDK_ROOT`, from the repository's root:

```sh
python3 -m venv build/venv && build/venv/bin/pip install -e ".[test]" && build/venv/bin/python -m agate_ladder run
build/venv/bin/python -m pytest
```

The first command runs the main job on the default sample of `signoff/sample.toml` (every metal layer at minimum width, met4 at 2 µm and met5 at 4 µm) at the corners of `signoff/lines.toml`, and the cascade study at tt on the sample's lengths. It runs ngspice and OpenSTA, and the tests also run Yosys and Icarus Verilog. It writes run folders, plots, `results.md` and `cascade_rule.toml` under `build/lines/`. `--report doc/results.md` renews the committed report, and `--rule agate_ladder/data/cascade_rule.toml` renews the committed cascade rule that the benches read. `python -m agate_ladder study` runs the line parameters and the cascade study at tt alone and writes the rule and the cascade plots, with the same `--rule` option. The second command runs the tests. Every plot names the command, the commit and the sample that made it below its panels and in the PNG's Description, and so do the headers of the Liberty files and the SPEF, so a library of the default sample can be told from one of the CI sample.

Every output folder (`--out`, `--lib`, the folders of `--report` and `--rule`, and `build/cache`) is checked for writing before the first stage, and `--jobs` must be a whole number of at least 1. The sample is checked before the first stage too: every line's layer and width, every cell name of each role and of the kit check, and every clock line, which must be a studied line of the sample with drivers among the sample's own. A fault in the sample file or the pending list is reported in one line with the file and the entry or line. In the stages of line parameters, cascade study, driven lines and characterisation, a line is printed on standard error as each job finishes (a progress bar on a terminal). Each output is written as soon as its stage has finished: the cascade rule after the cascade study, the Liberty files and Verilog models after characterisation, and `results.md` at the end, so a cut run keeps what its finished stages wrote. Ctrl-C or SIGTERM kills the ngspice runs under way, prints one line and exits with 130 or 143.

## Sign-off

The project needs the `signoff` command that is installed on the machine. `signoff run signoff/lines.toml` runs the line, ladder, band, driven-line and strong-drive benches at the corners tt, ss and ff and the solver bench at tt, and judges their figures by the rows of that file. The benches take N and M from the committed cascade rule and extracts the cell afresh at each corner. The kit, the corners and the binding rows are locked limits in `signoff/lines.limits.toml`, which `signoff/lines.toml` includes and which signoff compares with the locked original on every run. A locked file is never edited in the project. Each bench takes its corner from the variables that signoff sets, and stops with one error that names every one that it needs and does not find, and gives the tt values to set by hand:

| Bench | SIGNOFF_RC (Magic variant) | SIGNOFF_TEMP | SIGNOFF_VDD | SIGNOFF_PROCESS |
|---|---|---|---|---|
| line (`bench`) | needed | needed | not read | not read |
| ladder (`bench-ladder`) | needed | needed | needed | needed |
| band (`bench-band`) | needed | needed | not read | not read |
| driven-line (`bench-driven`) | needed | needed | needed | needed |
| solver (`bench-solver`) | needed | needed | not read | not read |
| strong-drive (`bench-strong`) | needed | needed | not read | not read |
| timed paths (`bench-spines`) | not read; the variant of the corner of the same name in `signoff/lines.toml` | needed, and equal to that corner's | needed, and equal | needed, and equal |

The line bench runs only the one-segment AC decks of the wires, so the CI sample gives it every layer at minimum width. met2, met3 and met4 stand in the sample with `line_only = true`, which keeps them out of the other benches and the main job. The solver bench drives the written ladders from an ideal source behind a resistance. The ladder bench (for cascade_converged, behind the committed rule's driver, agate_buf_32) and the driven-line bench run our transistor drivers, which need the corner's supply and device models.

`signoff/spines.toml` gives its corners no rc, because signoff writes a corner's params into every deck of its arcs check, where ngspice cannot read the name of an RC variant. So the timed-path bench takes its corner by SIGNOFF_CORNER from `signoff/lines.toml` and stops when SIGNOFF_PROCESS, SIGNOFF_VDD or SIGNOFF_TEMP differs from that corner's.

The strong-drive bench (`python -m agate_ladder bench-strong`) runs the fixed subset of `[[thevenin.check]]` in `signoff/sample.toml` (the sweep's strongest source, 10 Ω behind 10 ps, on met1 at 0.14 µm and met5 at 4 µm at 500 and 8000 µm, and met5 at 8000 µm behind 50 Ω and 30 ps) at each corner, into agate_inv_4's pin capacitance from the committed tt sample of the drivers' library. At each point where RC-only departs it runs the fine line and the written ladder in ngspice and prints strong_drive_error_pct_of_bound, the worst ladder error over the larger of 5 % and 2 ps, an accuracy gate at 100. A subset with no such point stops the bench.

The band bench (`python -m agate_ladder bench-band`) holds the written ladders at 500 and 8000 µm against 2N cells of the same cell in ngspice AC for cascade_band_converged. It is a bench of its own because it needs AC runs alone, so that the planted too-few-cells fault reruns no transient, and it stops on a ladder that does not read back within 1e-9. The solver bench holds our solver to ngspice at tt on the CI sample's written ladders (both types at 500 and 8000 µm). The driven-line bench (`python -m agate_ladder bench-driven`) runs the accuracy gate's points at each corner on the CI sample's lines with the committed cascade rule and prints `far_end_error_pct_of_bound`.

`signoff run signoff/drivers.toml` judges the logic, Liberty and arcs of the CI sample's driver library, which holds every cell of ours (agate_inv_1, 2, 4 and 8, agate_buf_1, 2, 4, 8, 16 and 32, agate_nand2_1 and agate_nor2_1), at the three corners, and `signoff run signoff/kitcheck.toml` the median error of our tables of the kit's cells against the kit's own tables, at most 25 % for plain netlists, which is an accuracy gate. `python -m agate_ladder kit-check` writes that run's medians into `doc/results.md`. The main job does not run the kit check, so the report it writes carries that section over from the earlier report at `--report` (or else at `--out`), naming the run that made it, or says that no kit check was run. `signoff run signoff/spines.toml` judges the logic, Liberty and arcs of the two sampled spine macros at the three corners against their reference netlists (the driver and the fine line), and runs the timed-path bench (`python -m agate_ladder bench-spines`), whose rows timed_path_error_pct and timed_path_sdf_error_pct are accuracy gates at 10 %. The RC-only figure is a stretch row beside them. CI also reads every written Liberty file with OpenSTA (`sta/read_liberty.tcl`) and maps `tests/cases/spine_logic.v` with Yosys and ABC onto the drivers' library (`synth/map_liberty.tcl`). It reads every SDF of `sta/spine_top.v` with its corner's Liberty files (`sta/read_sdf.tcl`), which must annotate every cell arc, and Yosys maps `sta/spine_top.v` with the macros kept as cells and the rest on the drivers' library (`synth/map_spines.tcl`). CI fails on any warning or error.

The last line of signoff is the verdict, and only a last line of SIGNOFF PASS is signed off. CI (`.ci/run`) installs what it uses, runs the tests beside the main job on the CI sample, which builds that sample afresh, runs the sign-off whole, prints `signoff/pending`, and fails when an accuracy gate stands on the list. CI also passes on SIGNOFF OPEN, which signoff prints when every item that failed is listed in `signoff/pending`, provided that no listed row is an accuracy gate (kit median, unseen points, far-end, timed-path or strong-drive rows, arcs or reference) and no `unbuilt:` row names a configuration, row or fault that already exists in `signoff/`. A passing CI on SIGNOFF OPEN is not a sign-off, and no release is cut while the list holds a row. `python -m agate_ladder pending [FILE]` is the check that CI runs on the list. It holds the `unbuilt:` and `sample:drivers:` rows to the project's own `signoff/` folder wherever FILE lies, so a copy is refused what the list is refused, and its last line names the folder (`--signoff FOLDER` names another).

| Corner | Process | VDD | Temperature | RC variant of the Magic tech file |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 °C | nominal |
| ss | ss | 1.60 V | 100 °C | hrhc |
| ff | ff | 1.95 V | −40 °C | lrlc |

Each corner's temperature sets the wire resistance as above. The silicon and oxide are the same at every corner.

| Row | Figure | Bound |
|---|---|---|
| dc_resistance | R at 50 MHz against signal plus both returns and the silicon in parallel, at the corner's temperature | 1 % |
| low_capacitance | C at 50 MHz against the area, perimeter and sidewall capacitance of the layer record | 1 % |
| low_inductance | L at 50 MHz against the signal and both returns as bars with uniform current, on every layer; the silicon's share of the return current lowers L by at most 1.34 % | 1.4 % |
| loop_inductance | L at 40 GHz against the coplanar loop inductance with surface inductance, where the metal is thicker than two skin depths | 20 % |
| silicon_conductance | G at 40 GHz against the oxide in series with a strip on a grounded silicon slab | 20 % |
| recovery_{r,l,g,c}_type{1,2} | worst recovery error over the band | the paper's 2.9, 1.2, 4.7 and 2.0 %, stretch rows for comparison only |
| fine_line_twoport | R, L, G and C of the fine line at 500 µm from its open and shorted input impedances against the one-segment values, complex | 0.5 % |
| cascade_converged | written ladder against max(128, 2N) cells at 8000 µm, far-end delay and slew behind the study's driver | 1 % |
| cascade_band_converged | written ladder against 2N cells of the same cell in ngspice, S11 and S21 with 50 Ω ports at every band point, complex, at 500 and 8000 µm | 0.01 |
| ladder_playback | written ladder against the fine line in ngspice, complex S21 difference from 10 GHz, 50 Ω ports, at 500 and 8000 µm | 0.3 |
| ladder_readback | every ladder that the ladder bench writes, read back from its text: each element against the extracted cell scaled to ℓ/N, the series DC resistance against R_l ℓ and the C1 total against C_l ℓ, worst relative difference | 1e-9 |
| solver_waveform | our solver against ngspice on the written ladders, worst far-end difference in percent of the swing, at tt | 0.5 % |
| solver_edges | the same runs, far-end delay and slew, worst difference over the larger of 0.5 % and 0.1 ps, at tt | 100 % |
| far_end_error_pct_of_bound | accuracy gate: written Type-I and Type-II ladders against the fine line behind agate_inv_2 and agate_buf_4 at 700, 1500, 3000 and 6000 µm, worst far-end delay or slew error over the larger of 5 % and 2 ps | 100 % |
| timed_path_error_pct | accuracy gate: OpenSTA with the spine macros against ngspice with the fine line, whole paths of `sta/spine_top.v`, worst over both spines and both output edges, in `signoff/spines.toml` | 10 % |
| timed_path_sdf_error_pct | accuracy gate: the same paths in OpenSTA with the main job's SDF | 10 % |
| timed_path_rc_error_pct | the same paths in OpenSTA with the drivers and the RC-only SPEF, a stretch row for comparison only | 10 % |

The bound of ladder_playback is ours, and `doc/specification.md` gives its reason.

The planted faults are patches under `tests/faults/` that signoff applies to a copy of the project.

| Fault | Patched part | Caught by |
|---|---|---|
| swap_r1_r2 | R1 and R2 swapped in the extraction | `tests/test_extraction.py`, on Type-I and Type-II networks of known elements in ngspice |
| half_partial_inductance | μ0/4π in place of μ0/2π in the partial inductance | row loop_inductance |
| half_partial_inductance_thin | the same patch | row low_inductance |
| double_silicon_conductivity | silicon at 5 Ω·cm in place of 10 | row silicon_conductance |
| single_perimeter | the cross-section's oxide capacitance counts one perimeter in place of two | row low_capacitance |
| mesh_left_fringe_misplaced | the left edge's fringe share measured from the wrong edge | `tests/test_mesh_symmetry.py` |
| mesh_dual_width_shifted | the cell width behind each vertical silicon branch taken one column to the left | `tests/test_mesh_symmetry.py` |
| mesh_left_ground_dropped | the grounded branches of the slab's left side left out | `tests/test_mesh_symmetry.py` |
| too_few_cascade_cells | the cascade rule's N divided by 4, never below 2 | row cascade_band_converged |
| capacitance_off_by_1000 | the ladder writer's C1 written 1000 times too small | row far_end_error_pct_of_bound |
| swapped_cell_values | the ladder writer swaps the values of R1 and C2 of the first cell in the Type-I ladder of met1 at 500 µm | row ladder_readback |
| swapped_macro_delays | the spines' library writes each macro's rise and fall delay tables swapped; its build reruns the main job, which reads every ngspice run back from the cache | row timed_path_error_pct of `signoff/spines.toml` |

The fault too_few_cascade_cells leaves met1 at 0.14 µm and 8000 µm with 64 cells in place of 256 and met5 at 4 µm with 16 in place of 64. Against twice as many cells the band then moves by 0.031 to 0.097 in S11 or S21 on every line and corner of the CI sample, past the 0.01 of cascade_band_converged, where the rule's counts give 0.0019 to 0.0062. cascade_converged cannot see it, because a quarter of N_f still lies far above N_t.

The patch of half_partial_inductance halves every partial inductance of the filament model. On a patched copy the line bench at tt read low_inductance at 50.6 % on met1 and met2 at minimum width, 50.3 % on met3 and met4 and 50.0 % on met5 at minimum width and 4 µm, against 0.03 to 1.26 % without the patch.

## Layout

| Folder | Contents |
|---|---|
| `agate_ladder/kit/` | Magic tech file, LEF and metal resistor model readers |
| `agate_ladder/line/` | cross-section, filaments, silicon mesh, partial inductance, one-segment decks, Foster forms, fine line |
| `agate_ladder/extract/` | line parameters, lumped cells, recovery, closed forms, cascade counts and rule |
| `agate_ladder/views/` | ladder subcircuits and their two-ports, the RC part and its SPEF, timed Verilog |
| `agate_ladder/timing/` | driven-line runs, edge measurements, the far-end comparison and its hand check, our transient solver |
| `agate_ladder/study.py`, `agate_ladder/ladder_bench.py`, `agate_ladder/driven_bench.py`, `agate_ladder/solver_bench.py` | the cascade study and the ladder, driven-line and solver benches |
| `agate_ladder/boundary.py` | the Thevenin sweep of the departure boundary, the strong-drive check and bench, the figures of merit and the designer's rule |
| `agate_ladder/data/` | the committed cascade rule, generated by the main job |
| `agate_ladder/report/` | histograms, cascade plots, the results report, the departure report and the departure boundary's section and heat maps |
| `agate_ladder/charact/`, `agate_ladder/library.py` | NLDM characterisation and the Liberty writer |
| `agate_ladder/readers.py` | OpenSTA and Yosys on the written Liberty |
| `agate_ladder/spines/` | spine macros, their reference netlists, the SDF and the timed paths of `sta/spine_top.v`, their bench, and OpenSTA and Yosys on them |
| `cells/` | our driver cells |
| `verilog/` | functional Verilog models of our cells |
| `lib/` | the committed tt sample of the drivers' library, generated by the main job on the CI sample |
| `sta/`, `synth/` | Tcl for OpenSTA (Liberty and SDF reading, SPEF timing, the timed paths) and Yosys, and `sta/spine_top.v` |
| `decks/` | SPICE deck templates |
| `signoff/` | sign-off configuration, CI sample and the pending list |
| `tests/` | tests, with inputs we wrote in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | results, the specification table and the design review table |

## Costs

The first six decks were timed alone on one core (`taskset -c 0`) with ngspice 45, deck writing included. The rows marked CI come from the `.ci/run` of the stage table below, and the Thevenin rows from runs of this step on an otherwise quiet machine, named in each row. The CI sample holds three lines for the main job and every bench (met1 at minimum width and met5 at minimum width and 4 µm), and each is run at three corners twice, once by the main job and once by signoff's bench. met2, met3 and met4 at minimum width are run by the line bench alone.

| Run | Size | Cost |
|---|---|---|
| Series deck, met1 at 0.14 µm | 98 filaments, 4,753 K | 0.4 s |
| Series deck, met5 at 1.6 µm | 140 filaments, 9,730 K | 1.3 s |
| Series deck, met5 at 4 µm | 212 filaments, 22,366 K | 7.1 s |
| Shunt deck, met1 at 0.14 µm | 2,409 mesh nodes | 1.7 s |
| Shunt deck, met5 at 1.6 µm | 1,122 mesh nodes | 0.3 s |
| Shunt deck, met5 at 4 µm | 774 mesh nodes | 0.2 s |
| Foster decks of one segment, truncated | 1 to 15 series sections, 2 shunt branches | 0.01 to 0.03 s |
| Loading the sky130 device models | the cards of one section of the kit's library, one ngspice process | 0.4 s |
| Characterisation of one (cell, corner), CI | agate_buf_1 to agate_buf_8, agate_inv_1, 2 and 8, the gates and the kit cells, 7 × 7 grid and up to three rounds, 2 to 5 processes | 3 to 35 s |
| Characterisation of agate_buf_16 and agate_buf_32 at one corner, CI | 7 × 7 grid, and one round at ff, 2 or 3 processes | 21 to 38 s and 41 to 71 s |
| Characterisation of agate_inv_4 as the receiver, CI | 23 to 29 points on each axis after four or five rounds, 6 or 7 processes | 58 to 90 s |
| Driven deck of met1 at 0.14 µm and 8000 µm behind agate_buf_32 | written ladder and fine line, a 500th of the half window as the largest step | 7.8 s, against 16.2 s at a 1000th |
| Thevenin sweep of one line and length, default sample | 32 sources, N against 2N, both RC parts, one process | 0.4 s (met1 at 500 µm) to 44 s (met1 at 8000 µm) |
| Fine line behind a Thevenin source in ngspice, 8000 µm | 512 segments (met1 at 0.14 µm) and 256 (met5 at 4 µm) | 10 s and 18 to 28 s |
| Written ladder behind a Thevenin source in ngspice, default sample | 4 to 256 cells, one process with its start-up | 0.46 to 0.96 s a run on average for a line |
| Strong-drive bench at one corner, CI sample | 5 points in the solver, 5 fine lines and ladders in ngspice, two cores | about 50 s |
| signoff's arcs of the two spine macros, CI | three corners, the fine line of 256 segments and that of 32 | 146 s |

The stage times below are the wall times of one `.ci/run` on a clean clone at commit e5f5d55, limited to two cores with `taskset -c 0,1` and nothing else running on the machine, as the script prints them. It passed, in 1650 s (27.5 minutes, at most 55 core-minutes against the budget of 90). The tests run beside the main job, so their time is not added to the whole. The main job prints the time of each of its stages too. The driven-line, one-segment and cascade-study decks are cached under their hash in `build/cache`, so signoff's driven-line bench reads its decks back from the main job's runs.

| CI stage | Runs | Wall time on two cores |
|---|---|---|
| Python set-up and the rest | venv and pip, the total less the timed stages | 34 s |
| Tests, beside the main job | 1851 tests and 2 listed misses | 200 s |
| Main job, line parameters | 3 lines × 3 corners × 2 AC decks | 12 s |
| Main job, cascade study | at tt behind agate_buf_32 on 500 and 8000 µm, met1 at 0.14 µm and met5 at 4 µm | 250 s |
| Main job, ladder playback | the written ladders of both lines at both lengths and three corners in ngspice AC | 6 s |
| Main job, driven lines | both lines at 700, 1500, 3000 and 6000 µm behind agate_inv_2 and agate_buf_4 and at 500 µm behind agate_buf_32, fine lines and ladders, three corners | 101 s |
| Main job, axis ends | written ladders at 8000 and 6000 µm, three corners | 17 s |
| Main job, characterisation | our 12 cells and four kit cells at three corners | 432 s |
| Main job, departure | RC parts behind the drivers in ngspice and in OpenSTA at 500 µm, three corners | 21 s |
| Main job, spine macros | 2 macros × 3 corners | 93 s |
| Main job, timed paths | the SDF, one ngspice deck of both paths and OpenSTA three ways a corner | 13 s |
| Main job, whole | the stages above and the clock lines and Thevenin sweep, which the CI sample leaves out | 947 s |
| OpenSTA and Yosys | every Liberty and SDF read, the drivers' library and `sta/spine_top.v` mapped | 3 s |
| signoff run signoff/lines.toml | the line, ladder, band, driven-line and strong-drive benches at three corners, the solver bench at tt (294 s), and eleven faults (116 s) | 410 s |
| signoff run signoff/drivers.toml | logic, Liberty, arcs of 12 cells and the committed tt sample | 37 s |
| signoff run signoff/kitcheck.toml | logic, Liberty, arcs and the reference medians | 16 s |
| signoff run signoff/spines.toml | logic, Liberty, arcs, the timed-path bench and its fault | 202 s |
| Whole `.ci/run` | | 1650 s |

A later `.ci/run` laid out the same way, at 71f2c1c, whose changes since e5f5d55 are tests, one refactor, the kit check section of `doc/results.md`, the text of one pending row and this README, passed in 1936 s on the same two cores (main job 1144 s, tests 260 s, signoff/lines.toml 492 s, signoff/spines.toml 204 s), so between two runs of nearly the same code the machine's speed moved the whole by about a sixth.

The main job on the default sample (`python -m agate_ladder run --jobs 6 --out build/lines_default --lib build/lib_default`, with `--report` and `--rule`) took about 61 minutes on six cores at commit 7683d86: line parameters 9 s, cascade study 676 s, ladder playback 15 s, driven lines 173 s, clock lines 25 s, departure boundary 904 s (the Thevenin sweep on 1,120 points, and a fine line and a ladder in ngspice at each of the 767 points where RC-only departs), axis ends 39 s, characterisation 184 s, departure 49 s, spine macros 1576 s (216 macro jobs) and timed paths 8 s.
