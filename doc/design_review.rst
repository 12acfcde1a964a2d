..
   ===========================================================================
   design_review.rst
   The project's own review table, finding by finding
   ===========================================================================

=============================
gurnard-sizer design review
=============================

1 Scope
=======

This table carries one row for each finding of the first review of the
design (findings 1 to 11), each case of the second review
(C1 to C3) and each finding of the review of the core on the schematic
(S1 to S9, S12 and S13; S10 and S11 concern the bias cell, which is not
built yet). The design they judge is given in doc/design.md, and its
section 7 lists the same rows in short with their state. Each row here
gives the failing case, its severity, the fix or the reason for none, and
the test or run that covers it. Where that test does not exist yet, the
row names the part of the project that will build it, and signoff/pending
keeps that part open.

Case C1 was simulated here (section 3). Case C2 was worked by hand from
the scaling laws of doc/design.md (section 5.4) and is built in the
optimiser (its section 9). Case C3 concerns the bias cell, which is not
built yet; its rule stands in the pending row of that part. Findings S1
to S14 rest on the runs of the core named in each row, mostly those of
doc/biquad.md.

2 Findings
==========

The findings are listed in the following table, most serious first, then
the cases of the second review and the findings of the core review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - A non-inverted Z1 at node P gives it -Rx1; with capacitance on P a
       real pole sits in the right half plane, so .tran latches while .ac
       looks right.
     - blocker
     - -Z1 at P and -O1 into B. The template renders inverted Z copies
       (ports ZN) for ccccta_in.
     - tests/test_model.py: test_macromodel_non_inverted_z1_shows_right_half_plane_pole
       (ngspice .pz of the macromodel with 0.2 pF on P, a real pole at
       +495 MHz, kept as a case),
       test_non_inverted_z1_pole_near_505_megahertz (the same pole in the
       model), test_macromodel_against_model and
       test_inverted_z1_has_no_right_half_plane_pole (none with -Z1).
       tests/test_netlist.py checks that the ccccta_in variant senses its
       inverted copy, and tests/test_biquad_netlist.py that -Z1 sits at P.
       On the core: row zin_rx1 of signoff/biquad.toml (Re V(P)/I(IIN)
       over Rx1, 0.987 to 1.043 at the five corners, doc/biquad.md
       section 5.1), tests/test_ac_bench.py: test_input_resistance_is_rx1,
       and the .tran after a 10 nA pulse in benches/ac.sp, which fails the
       run when P moves by more than 1 mV.
   * - 2
     - A class-A X1 follower driving a pair gives O1 = IS1·x/(2 + x), 1 %
       THD at 0.65 uA peak, about 23 dB of dynamic range.
     - blocker
     - ccccta_in has a translinear gain cell driven from the X1 junction
       in place of the pair.
     - tests/test_model.py: test_pair_law_reaches_one_percent_at_065_microampere
       (0.650 uA peak at IB1 = 8.13 uA) and
       test_gain_cell_is_linear_to_the_class_a_limit.
       tests/test_gain_cell.py: the .dc sweep of ccccta_in (benches/gain_cell.sp)
       against the linear law and the pair law. The gain cell leaves its
       tangent by 1.37 % at -90 % of the class-A limit against 1 %, a
       listed miss (tests:gain_cell_linearity); the pair law leaves it by
       81 %. The thd bench of the biquad (benches/thd.sp, row dr_lp)
       reads 41.1 to 42.6 dB at the five corners on the schematic in
       ``signoff run signoff/biquad.toml`` on the sizes of this release
       (doc/biquad.md, section 5.6); the row stays open until the layout.
   * - 3
     - fo_low and fo_high read at codes 2 and 20 cannot both pass once the
       X2 path has series resistance.
     - blocker
     - Range read at codes 1 and 21.
     - tests/test_model.py: test_codes_2_and_20_cannot_both_pass (series
       resistance of 1 mohm to 1 kohm, r2 of 1 and 4),
       test_codes_1_and_21_pass and test_compression_against_review_figures
       (9.96 at 7 ohm, 9.75 at 47 ohm). On the core: benches/tune.sp reads
       the range at codes 1 and 21 (rows fo_low and fo_high), met at
       every corner: 0.507 to 0.520 MHz and 10.20 to 10.63 MHz
       (doc/biquad.md, section 5.4).
   * - 4
     - After the 27 C trim the supply current grows by 1.30 at the hot
       corners and passes 1 mA.
     - blocker
     - 0.72 mA target at tt, Q set through IB1 and IB3.
     - tests/test_model.py: test_supply_scale_at_the_hot_corners (1.30 at
       slow_hot and fast_hot_low_rcmax, 0.77 mA allowed at tt). On the
       core: benches/supply.sp at every Q code (row idd_10mhz) read
       1.33 mA at tt and up to 1.765 mA at the Q = 4 code with this
       choice. Above Q = 1 the map of S1 replaces it, and the row is met
       (doc/biquad.md, sections 4.3 and 5.5).
   * - 5
     - The X branch saturates the follower at slow_cold_rcmin, and without
       a cascode its VCE reaches 1.6 V at fast_hot_high.
     - blocker
     - AGND at 1.1 V, X follower collector held by a ground-referred
       cascode (an sg13_hv_nmos one since case C1).
     - The swing bench of the ccccta at every corner of
       ``signoff run signoff/ccccta.toml`` (rows vce_max and
       vce_x_follower) prints the lowest and highest VCE of every
       npn13G2 at the largest bias. Codes 1 and 21 belong to the biquad
       (pending biquad:spec:vce_max).
   * - 6
     - CI on two cores needs 200 core-minutes against 120.
     - blocker
     - Budget of 60 core-minutes with short benches.
     - .ci/run prints the time of every step.
   * - 7
     - A failed analysis in a batch leaves the previous plot current, so
       the next measure prints the previous set's figures.
     - major
     - destroy all, markers and figures tagged by set; a failed set raises
       by corner and index, the others keep their values.
     - tests/test_driver.py: test_bad_set_between_good_sets (a set with no
       operating point between sets at 10 and 4 uA on the ccccta, in both
       orders), test_bad_set_first_or_last, test_kit_nokit_fails,
       test_missing_lib_section_fails_before_running and
       test_missing_lib_section_fails_in_ngspice_too. The optimiser
       counts a candidate whose run fails as infeasible and goes on:
       tests/test_backends.py: test_failed_candidate_between_good_ones
       (each backend, the failing candidate first, between and last) and
       tests/test_optimise.py:
       test_a_failed_candidate_is_infinite_and_the_others_keep_theirs.
   * - 8
     - The planted sizing faults hide at tt behind the trim, and the noise
       fault hides behind a dynamic-range constraint.
     - major
     - Catches expected at q_1 and at fo_5mhz at the bcs corners.
     - The fault "C1 halved" (tests/faults/c1_halved.patch, ten of C1's
       units moved to the dummy ring) must fail q_1 in
       ``signoff run signoff/biquad.toml``; it did. The fault noise_sign
       (tests/faults/noise_sign.patch) re-sizes the core with the sign of
       the objective's noise term flipped and must fail dr_lp; the
       optimiser holds no range constraint (doc/design.md, section 9.1).
       It did in run 9: dr_lp read 38.41 to 39.31 dB at the five corners
       (doc/biquad.md, section 6.6). Not built: the fault "IS2 doubled" (listed in
       signoff/pending).
   * - 9
     - Q excess phase was doubled, and a 1 GHz mirror pole is out of reach.
     - minor
     - Q/(1 - Q·φ), mirror poles above 250 MHz.
     - Row q_4 of signoff/biquad.toml: q_q4 from the BP -3 dB points in
       benches/ac.sp, 3.862 to 4.118 at the five corners, with the Q = 4
       code at 0.822 of its Q (q_factors in sizes/biquad.toml) against
       the excess phase that lifts Q there (doc/biquad.md, section 4.3).
       tests/test_ac_bench.py holds the measurement to the macromodel.
       Not built: the .pz of ccccta_loop.
   * - 10
     - A 7 by 7 capacitor array holds 25 units where 40 are needed.
     - minor
     - 5 by 8 core in a 7 by 10 array.
     - tests/test_biquad_netlist.py: test_capacitor_units (20 units each,
       30 dummies, 7 by 10). Not built: the layout test of the capacitor
       array (listed in signoff/pending).
   * - 11
     - The dynamic-range row divided LP input amplitude by LP output
       noise, 6 dB high at an LP gain of 0.5.
     - minor
     - LP output amplitude over LP output noise.
     - benches/thd.sp with benches/thd.py (row dr_lp): LP output rms at
       1 % THD over LP output noise, 41.1 to 42.6 dB at the five corners;
       tests/test_thd_bench.py and tests/test_noise_bench.py.
   * - C1
     - The PMOS cascode between the X follower and its mirror diode has
       its source pinned by the diode, so at 3.63 V it sits in triode and
       the follower's collector follows VDD.
     - blocker
     - Fixed: an sg13_hv_nmos cascode, source on the follower's collector,
       drain on the PMOS diode, gate VCASC at AGND + 0.45 V + VGS. At
       2.97 V and IB = 40 uA its gate sits at 2.49 to 2.65 V and its
       drain-source voltage is 0.46 V or more (section 3).
     - Row vce_x_follower of signoff/ccccta.toml at every corner, and the
       fault pmos_follower_cascode, which puts the PMOS cascode back and
       must fail that row.
   * - C2
     - Minimising absolute LP noise lowers r2: noise goes as r2^(1/4),
       amplitude as r2^(1/2), so r2 = 0.5 gives 10.7 nA but 39.5 dB of
       dynamic range. The planted fault that flips the noise sign raises
       r2 and dynamic range, so dr_lp cannot catch it.
     - major
     - Rule for the optimiser: minimise LP noise over the LP amplitude at
       1 % THD (from IS2 and the class-A limit, confirmed by the thd bench
       for the last candidates); the fault flips the sign of that ratio.
     - Built: src/gurnard_sizer/optimise.py minimises that ratio
       (doc/design.md, section 9). tests/test_optimise.py:
       test_the_lower_ratio_wins_in_both_orders, and the supply
       constraint just inside and just past 0.70 mA. The fault noise_sign
       flips the ratio's sign and must fail dr_lp; in run 9 it read 38.41
       to 39.31 dB (doc/biquad.md, section 6.6).
   * - C3
     - The startup row ramps VDD in 10 us only. A kick capacitor of 1 pF
       gives 0.33 uA there but 3.3 nA on a 1 ms ramp, which leakage can
       absorb, so the core may stay off on a slow supply.
     - major
     - Rule for the bias cell's startup bench: start fully discharged and
       ramp VDD in 1 us, 10 us and 1 ms at every corner; fail when the
       PTAT current does not reach its final value on any ramp.
     - Not built: the bias cell and its startup bench (pending
       biquad:spec:startup carries the rule).
   * - S1
     - The Q = 4 code raises IB1 and IB3 fourfold, so at fo code 20 the
       core draws 1.328 mA at tt and 1.765 mA at slow_hot against 1 mA, and
       ccccta_in carries IB1 = 45 uA. With k1 = 3 the core draws
       0.843 mA at tt at the Q = 1 code, which leaves no room for the bias
       cell in the 0.72 mA target.
     - blocker
     - Built. Above Q = 1 the code lowers IS1 and IS3 and holds IB1 and
       IB3 at their Q = 1 values, so Q = 1 draws the most; k1 = 2; the
       stand-in draws the bias cell's 140 uA from VDD and feeds its
       cascode gate replicas from VREP, outside the VDD current. Of the
       three cuts, the na and nb sink diodes are built at 1:2, since at
       1:4 the AP crossing read 5.03 % at slow_cold_rcmin; the follower
       XQF keeps its full current, since a quarter raised the gain cell's
       gain to 1.242; the PMOS IB diodes keep 1:1, since 1:4 and 1:2
       failed operating points (doc/design.md, sections 3.2 and 5.2;
       doc/biquad.md, section 4.3). Replaces the choice of finding 4
       above Q = 1.
     - tests/test_code_map.py: the stand-in's pin currents against
       model.code_currents at fo codes 1, 10 and 21 and every Q code,
       and the budget load against 140 uA. tests/test_supply_bench.py:
       each Q code's current against the stand-in's load, budget
       included. tests/test_netlist.py: the sink diodes at 1:2 and the
       refusal of other ratios. Row idd_10mhz of
       ``signoff run signoff/biquad.toml`` on the sizes of this release:
       met at every corner, 0.650 to 0.962 mA at the Q = 1 code, the
       highest of the Q codes (doc/biquad.md, section 5.5).
   * - S2
     - P oscillates after the settle pulse at fo code 20 and the Q = 4
       code, about 110 mV peak to peak at tt, also at slow_cold_rcmin. The
       loop through the inverted Z1 copy crosses over near
       1/(2π·Rx1·CP), which rises with IB1. No fixed snubber both settles
       every code and holds the AP crossing within 5 %.
     - blocker
     - Built. IB1 held at its Q = 1 value by the map of S1. The loop is
       damped by the damper of ccccta_in (finding S9), whose second
       snubber the top pin DAMP switches on at fo codes 11 and up; it
       replaced a two-branch rppd snubber switched by DAMP. The
       threshold is 11, not 16: at 16, code 15 rang at
       fast_hot_low_rcmax on that snubber (doc/design.md, section 4.5;
       doc/biquad.md, sections 4.2 and 4.12). The settle bench
       benches/settle.sp, with its own rows settle_p and settle_shift,
       runs a short list in CI, fo codes 1, 11 and 21 at the Q = 0.5,
       1 and 4 codes; benches/settle_grid.sp runs every fo code and Q
       code at the five corners outside CI (``make settle-grid``).
     - Rows settle_p and settle_shift of
       ``signoff run signoff/biquad.toml`` in run 8: at most 1.3e-6 V and
       1.6e-6 V at the five corners; the supply bench settles at fo code
       20 and the Q = 4 code at every corner (doc/biquad.md, section
       5.11). The grid of ``make settle-grid`` on the same sizes:
       at most 1.3e-6 V, at fo code 1 and the Q = 0.5 code at every
       corner, the first pair of the short list (doc/biquad.md, section
       5.12).
       tests/test_settle.py (settle.sp's
       cases) and tests/test_settle_grid.py. tests/test_code_map.py:
       DAMP and the second snubber off at fo code 10 and on at code 11.
       tests/test_supply_bench.py::test_real_netlist_figures runs the
       supply bench on the netlist at tt, its settle check included.
   * - S3
     - Q at the Q = 4 code spreads from 2.67 to 6.53 over ten mismatch
       samples at tt. The kit draws the area of each npn13G2 instance with
       10 % sigma whatever its emitter count, and the gain cell's gain is a
       product of four such draws. Repeated devices failed the operating
       point through NaN in the kit's self-heating node.
     - blocker
     - At least 16 independent instances at each gain-cell position (XQ3,
       XQF, XQD, XQO), damping-path MOS devices grown until their share
       of the Q spread is 4.5 % or less, and a simulator option in the
       configuration that cures the NaN on the extracted netlist too
       (doc/design.md, section 4.1).
     - Built: 16 single-emitter instances at each of XQ3, XQF, XQD and
       XQO, repeated in netlist/biquad.spice
       (tests/test_biquad_netlist.py::test_gain_cell_instances_in_the_committed_netlist),
       and the damping path grown (doc/biquad.md, sections 4.4 and 4.10).
       Row q_4_mismatch of ``signoff run signoff/biquad.toml`` over its
       ten samples was met on the schematic in run 7 and is missed in
       run 8, 3.29 to 5.44: the damper's devices change the draw, and
       study runs give the same sizes about 14 % sigma on the new draw
       against 9.2 % on run 7's (doc/biquad.md, sections 5.3 and 6.1);
       listed in signoff/pending. Option part: every operating point of
       the biquad benches converged in run 7 without an option for this
       cause; rshunt=1e12 is set for another (finding S7);
       benches/gain_cell.sp on ccccta_in alone still fails its first
       operating point with every option tried, kept as the expected
       failures of tests/test_gain_cell.py (tests:gain_cell_operating_point
       in signoff/pending).
   * - S4
     - The trim 0.79 + 0.03·code, searched over codes 1 to 15, tops at
       1.24. At slow_hot the untrimmed fo is 3.89 MHz and needs 1.29, so
       fo at code 21 reads 9.82 MHz against 10 MHz.
     - major
     - Built. Trim 0.775 + 0.036·code over codes 0 to 15 (0.775 to
       1.315) in sizes/biquad.toml, the model and the bias stand-in; the
       search of benches/biquad_trim.inc tries code 0 in a fifth step
       when every step read fo above 5 MHz (doc/design.md, section 3.3).
     - tests/test_tune_bench.py::test_trim_search_returns_each_end (a
       stand-in that needs code 0 and one that needs code 15). Rows
       fo_high and q_tune of ``signoff run signoff/biquad.toml`` on the
       sizes of this release: fo at code 21 10.20 to 10.63 MHz, with the
       trim at code 14 at slow_hot and fast_hot_low_rcmax; the largest
       deviation of Q over the codes 4.8 % to 12.2 %, met since the long
       pb mirror of the gain cell (doc/biquad.md, sections 4.5 and 5.4).
   * - S5
     - Dynamic range 39.6 dB at slow_hot against 40 dB. The noise is 2.3
       times the estimate, led by the stand-in's PTAT resistor and the
       flicker of the small bias devices XMNIBP, XMPL, XMPIB and XMPG,
       about a quarter of the noise power at tt.
     - major
     - Sixteen times the gate area of those devices and a bias cell that
       filters its noise before copying it, about +1.8 dB by hand
       estimate. The stretch of 50 dB needs class-AB X stages and output
       copies, a rival core after the binding rows hold (doc/design.md,
       section 5.4).
     - Built in part: XMNIBP, XMPIB and XMPL of ccccta_loop four times
       longer, and the gain cell's pb mirror with XMPG twice the gate
       area (sizes/ccccta_loop.toml, sizes/ccccta_in.toml). The thd bench
       of run 7 (row dr_lp) and the noise bench's contributor table at tt
       and slow_hot (doc/biquad.md, sections 5.6 and 5.8). Not built yet:
       the bias cell and its filtered reference.
   * - S6
     - HP = +O1 + +O2 and BR = +O1 cancel the low-pass part only when the
       BR and LP path gains match. They differ by 10 % at tt (BR 1.133
       against LP 1.029, doc/biquad.md, section 5.2), which leaves HP a
       low-pass floor and no row reads it.
     - major
     - Own rows: HP at fo/10 and BR at fo at least 30 dB under their
       pass-band gains at every corner (doc/design.md, section 4.1).
     - Built: the sink diodes of ccccta_in under cascodes at VCASN, which
       match the BR and LP path gains (doc/biquad.md, section 4.8); the
       figures hp_stop_db and br_notch_db in benches/ac.sp and rows
       hp_stop and br_notch in signoff/biquad.toml. Tests:
       tests/test_ac_bench.py::test_hp_floor_reads_the_gain_mismatch
       (BR above and below LP against the model's HP),
       test_hp_stop_near_its_limit and test_br_notch_near_its_limit (0.3 dB
       past and inside -30 dB). Run 7 meets hp_stop and misses br_notch
       (doc/biquad.md, sections 5.2 and 6.2). Not built yet: the Bode
       plots drawn again on this release's sizes.
   * - S7
     - The settle check reads only the end point of the record,
       abs(V(P)[last] - V(P)[0]), so an oscillation that ends near its
       start value passes. Every first operating point also prints NaN
       from the kit's thermal limiter and needs gmin stepping, which slows
       each op.
     - major
     - Settle part, built: the settle check reads the peak-to-peak
       swing of V(P) over the last quarter of the record (doc/design.md,
       section 5.3); the settle bench records 600 ns. Option part: no
       option was adopted. The study of doc/biquad.md, section 4.7 timed
       the op with and without each option at the five corners; no option
       converged without gmin stepping, and noopiter, the only one that
       saved time, failed the tune bench's op at fo code 1 at tt, where
       the op converges without it.
     - Settle part: benches/biquad_settle.ctl, which every biquad bench
       sources, reads the peak-to-peak swing of V(P) over the last
       quarter of the record, and the shift from start to end, each
       against 1 mV. Tests: tests/test_ac_bench.py::test_settle_ring*
       (a stand-in that rings at 2 mV peak to peak with its end point at
       its start value fails; 1.02 mV fails and 0.98 mV passes) and
       tests/test_settle.py (the ring fails ac.sp, tune.sp, supply.sp and
       thd.sp, and settle.sp prints it for row settle_p). Rows settle_p
       and settle_shift of ``signoff run signoff/biquad.toml``
       (doc/biquad.md, section 5.11). Option part: the hand runs of the
       study, with their table in doc/biquad.md, section 4.7.
       signoff/biquad.toml sets rshunt=1e12 for another cause, the op of
       a fault run (doc/biquad.md, section 4.7), and the project's runner
       writes the same option beside each deck;
       tests/test_benches.py::test_runner_options_are_the_signoff_options
       holds the two equal.
   * - S8
     - No row holds the all-pass condition IS3·IB1 = 2·IS1·IB3. When it
       is broken the AP crossing stays near fo and only the AP gain at fo
       moves, so every row of the ac bench can pass.
     - major
     - Own row ap_flat: AP at fo within ±1 dB of AP at fo/10 at every
       corner, with a planted fault IB3 × 1.5 that must fail it
       (doc/design.md, sections 6.1 and 6.4).
     - Built: figure ap_flat_db of benches/ac.sp, row ap_flat in
       signoff/biquad.toml and the fault tests/faults/ib3_raised.patch,
       which run 7 caught (doc/biquad.md, section 5.1). Tests:
       tests/test_ac_bench.py::test_ap_condition_off_keeps_the_crossing_at_fo
       (the failing case: the crossing stays under 0.1 % with the
       condition missed by 20 %), test_ap_flat_reads_the_condition_error
       (IB3 off by 15 % both ways, against the model) and
       test_ap_flat_near_its_limits (0.3 dB past and inside each bound).
   * - S9
     - At the 5 MHz code BR, HP and AP peak above their pass band between
       70 and 180 MHz at every Q code: +13.3 dB at 81 MHz at the Q = 0.5
       code at tt, +18.3 dB at 72 MHz at slow_cold_rcmin, +14.2, +12.4
       and +10.3 dB at 179 MHz at the Q = 1, 2 and 4 codes at tt. The
       peak follows 1/Rx1: the loop through P settles but is
       underdamped. No row read it. Finding B6 of the bias cell's review
       adds that fo code 11 damped the least, where DAMP had just closed
       the snubber's second branch.
     - major
     - Own rows hf_peak (the 5 MHz code, every Q code) and hf_peak_codes
       (fo codes 1, 11 and 21 at the Q = 0.5 and Q = 1 codes), each at
       most 3 dB from 4·fo to 300 MHz over BR at fo/10; the loop damped
       at every code, with a planted fault that weakens the damping and
       must fail hf_peak without voiding the run.
     - Built: the damper of ccccta_in (doc/biquad.md, section 4.2), a
       feed-forward capacitor from Y to the follower bases and two
       snubbers whose diodes run at IB, so their resistance follows Rx1
       over the codes; the second is biased from fo code 11 by DAMP. It
       replaces the rppd snubber. benches/biquad_hf_peak.ctl reads the
       peak for benches/ac.sp and benches/tune.sp; rows hf_peak and
       hf_peak_codes and the fault tests/faults/feedforward_small.patch
       are in signoff/biquad.toml. Run 8 of ``signoff run
       signoff/biquad.toml``: hf_peak 1.48 to 2.19 dB and hf_peak_codes
       0.37 to 0.77 dB at the five corners; the fault caught
       (doc/biquad.md, sections 5.14 and 6.5). Tests:
       tests/test_ac_bench.py::test_hf_peak* (a second-order resonance
       at 100 MHz in BR against the model within 0.2 dB, 0.3 dB past
       and inside 3 dB, a resonance in HP alone and in AP alone, the
       worst taken in both orders) and
       tests/test_tune_bench.py::test_hf_peak* (a resonance seen at one
       code only).
   * - S12
     - C2 drawn as 24 units (12 pF) in place of 20 passes every row of
       the ac bench at tt: q_1 0.923, q_4 3.44, fo trimmed to 5.00 MHz,
       AP crossing 4.24 %. The trim takes out fo, and Q moves only as
       the square root of C1/C2. The rows are stated for C1 = C2 = 10 pF
       of cap_cmim, and nothing held it.
     - minor
     - Own row caps: C1 and C2 each within 2 % of 10 pF at tt, read from
       the admittance of the capacitor subcircuit, with a planted fault
       that draws C2 as 24 units and must fail it (doc/design.md,
       section 4.3). The row is read at tt alone: the cap corners move
       C1 and C2 together by design.
     - Built: benches/caps.sp, which reads C1 and C2 in turn from the
       subcircuit capacitors alone at 1 MHz, the cell capacitors, the
       row caps and the fault tests/faults/c2_24_units.patch in
       signoff/biquad.toml; on the patched netlist the deck reads C2 as
       11.99 pF, 19.9 %. Tests:
       tests/test_caps_bench.py::test_real_netlist_against_hand_value
       (9.995 pF, 20 units of 18.2 um square at 1.5 fF/um2 and
       40 aF/um, within 0.5 %), test_missing_capacitor_subcircuit_fails,
       test_larger_deviation_in_both_orders and test_caps_near_its_limit
       (1 % past and inside 2 %).
   * - S13
     - At the Q = 0.5 code fo read from the BP band is 1.16 to 1.23 times
       its code and Q 0.84 to 0.87 times 0.5 (a draw of eight codes at tt
       and fast_hot_high), because the peak of S9 lifts the upper edge
       of the band. No row held fo or Q at the Q = 0.5 and Q = 2 codes.
     - minor
     - Own rows fo_q_codes (fo within 15 % of 5 MHz at the Q = 0.5, 2
       and 4 codes, as fo_5mhz holds it at the Q = 1 code), q_05 and q_2
       (Q within 20 %), read by the ac bench at the 5 MHz code at every
       corner.
     - Built: figures fo_q05_hz, q_q05, fo_q2_hz, q_q2 and fo_q_dev_pct
       of benches/ac.sp, read from the BP band of each Q code's sweep to
       300 MHz, and rows fo_q_codes, q_05 and q_2 in
       signoff/biquad.toml. Tests:
       tests/test_ac_bench.py::test_fo_q_codes_near_its_limit (fo off at
       the Q = 0.5, 2 or 4 code alone, 1 % past and inside 15 %, the
       other codes held at 5 MHz) and test_q_at_one_code_near_its_limit
       (Q off at the Q = 0.5 or 2 code alone, 1 % past and inside each
       bound).
   * - S14
     - Run 9's sizes: Q 1.98 times 0.5 and 1.27 times 4 at fo code
       21.
     - major
     - Row q_tune_codes; Q < 1 split; factors from code 11.
     - Tune tests test_q_codes*; run 10: 8.4 to 11.6 %.
   * - D1
     - No IIN source named; 40 ohm of AGND let q_4 reach 5.15; trim text
       stale.
     - minor
     - IIN: 1.4 pF for q_1, q_4, fo_5mhz, ideal for q_tune_codes;
       AGND 20 ohm; trim as built.
     - Run 10's ac decks rerun with each change.

3 Case C1 in simulation
=======================

The swing bench was run at tt and at fast_hot_high on two netlists of the
ccccta: the cell as built, and a copy with the sg13_hv_pmos cascode of the
first design (doc/design.md, section 4.1) between the X follower and its
mirror diode (gate on VCASP). The highest
VCE of the X follower (Q3) over the swing at IB = IS = 40 uA is given in
the following table.

.. list-table::
   :header-rows: 1

   * - X follower cascode
     - tt, 3.3 V, 27 C
     - fast_hot_high, 3.63 V, 85 C
   * - sg13_hv_pmos (design before case C1)
     - 1.479 V
     - 1.920 V
   * - sg13_hv_nmos (as built)
     - 0.494 V
     - 0.503 V

Both come from the netlist of commit 099c7a3. The PMOS figures are from
hand runs of benches/swing.sp in ngspice on a copy with XMC3 replaced, with
the corner's MOS and HBT sections and its supply and temperature set in the
deck; the NMOS figures are from ``signoff sim signoff/ccccta.toml swing
--schematic`` at each corner.

The gate bias at 2.97 V was checked by an operating point of the same
hand-run swing deck at IB = 40 uA and zero X current: VCASC was 2.627 V
(ss, hbt wcs, 85 C), 2.651 V (ss, hbt wcs, 0 C) and 2.488 V (ff, hbt bcs,
85 C), leaving 0.32 to 0.48 V for a bias source below VDD, and the
cascode's drain stood 0.52, 0.46 and 0.64 V above its source.

The fault pmos_follower_cascode of signoff/ccccta.toml makes the same
patch in every ``signoff run``; in the run at commit d3d0015 it failed row vce_x_follower with 1.926 V at
fast_hot_high on the extracted netlist.
