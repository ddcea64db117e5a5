# Tests that catch what they claim: the fitter, the posts, the suite (helper TESTS)

Files: tcl/gen_fit_cases.tcl with tests/cases/fit_y22/ and tests/fit_y22.test; tests/cases/post/
gen_sign_cases.tcl with its cases and tests/post.test; tests/all.tcl; tests/mutate.tcl and
tests/mutate.test. tcl/fit_y22.tcl and tcl/post.tcl are not changed. No bench of the IP was run:
every figure below comes from test cases written from known values, but for one ngspice run of an RC
deck that shows how wrdata prints. All runs 2026-12-25, tclsh 8.6.16, tcltest 2.5.9,
one core, from the project's root.

## The fitter's cases

The generator solves a small linear circuit (the drain, VBO, W and an imposed cascode source) at
each frequency with its own complex arithmetic; two elements are new: the S-node branch, a current
(Gs + jw Cs) dv into the drain, dv = v(cs) - v(cs) at 10 kHz, and Gdw, a conductance from the
drain to W, which the drain supplies too, so the Gds the fitter must find is Gds + Gdw. Cases added
(the others as before; base values Gds 1 nS, Cgd 0.16, Cgs 2.5, Cgb 12, Cjdb 2.7, Cjsb 5.7 fF):

| case | holds | known, and what the fitter gives |
|---|---|---|
| cell | VBO through 0.3 MOhm, Rsub 320 Ohm, Cother 2.6 fF, Gs 3 uS, Cs 60 fF, Gdw 20 pS; wrdata's own byte layout | Gds 1.02 nS, D(500 kHz) 2.714e-6; every value within 1e-6 %, fit_err_pct 8.4e-8 |
| cell_n1 | source pole at 1 MHz, Rsub 117.9 MOhm (D = 1 at 500 kHz), Gs -0.5 uS, Cs 4 fF, Gdw 2 pS, Cother 1.5 fF | Gds 1.002 nS; Cs 3.966 fF (-0.85 %), the rest within 0.1 %; fit_err_pct 0.004 (Gdw (1 - vw) moves with D, which the rest's terms do not carry) |
| near_limit | cell with i(vavb) x 1.052 at 1 MHz | fits; the VBO branch misses by 4.80 % (limit 5); Cgd +0.5 % |
| beyond_limit | cell with i(vavb) x 1.058 at 1 MHz | refused: "the VBO branch's terms miss its current by up to 5.32 %" |
| plain_top_off | plain with Y22 x 1.06 at 50.1 MHz, x 1.08 at 79.4 and 100 MHz | branch sum within 5 % to 63.1 MHz (4.57 % at 50.1), 6.33 % above: fit_5pct_mhz 63.0957, fit_err_pct 6.33, fit_err_band_pct 1.10 |

Precision: ngspice's wrdata prints each value as "% .Ne " with N the numdgt option (its
ft_writesimple), names padded to N + 7. benches/cell_y22.sp sets `option numdgt=10`: 11 significant
digits. Checked on ngspice-45 with a 1 kOhm, 1.23 pF .ac deck written three ways (`ngspice -b
rc.sp` in build/tests_helper/wrdata/): `option numdgt=10` and `set numdgt=10` both give
"1.0000000000e+04", `option numdgt=4` gives "1.0000e+04". Every generated sweep already carried 11
digits; cell is in addition laid out byte for byte (leading sign or space, trailing space), and
fit-8.1 reformats each of its values at the numdgt it reads from the bench and compares, so a
change of the bench's numdgt fails until the cases follow. At 11 digits every exact case is still
recovered within 1e-6 %.

Tests added to tests/fit_y22.test (41 now, 32 before): fit-1.7 to 1.10 (the two S-node cases,
their branch terms Cgs, Cgb, Cjsb and Gdw, and that cell's S-node current is over 5 % of Y22 at
100 MHz and its well current over 5 % of i(vaw) at 10 kHz); fit-6.4 (every figure the command line
prints, for the eight cases that must fit: each value within 5 % of its known value, a known zero
within 5 % of Gds or Cother; each span holds its value and the known value, and without an added
error its ends are within 5 %; fit_err_pct and fit_err_band_pct below 0.01 %, fit_5pct_mhz 100; a
printed figure the test does not know is a miss); fit-8.1 (precision); fit-9.1 to 9.3 (the limits).
`tclsh tests/fit_y22.test`, 2026-12-25: 41 passed; no case misses.

## The posts' sign cases

tests/cases/post/gen_sign_cases.tcl writes them and gives their figures (gen_sign::known, from the
added errors by the definitions); post-sign-cases-fresh writes them afresh and compares. An error
in LSB of I(OUTP) - I(OUTN) is split half on each side, so the sum stays 32 uA.

| case | holds | figure (the side a lost abs or a swapped sign reads) |
|---|---|---|
| ramp_under (ramp256.frame) | codes 100 on 0.4 LSB low, 200 on 0.15 back up | dnl_lsb 0.39941 (0.15113), inl_lsb 0.30226 (0.09715) |
| tone4_under (tone4.frame) | code 64 0.5 LSB low, code 192 0.25 LSB high | error_lsb 0.5 (0.25) |
| tone4_vbp_fall | VBP falling 12.5 uV a period | vbp_drift_mv +0.0125 (-0.0125) |
| step6_undershoot (step6.frame) | step6_clean's waves; after the down step V(OUTP) dips 6.25 mV below its final value from 300 to 304 ns; S nodes rise 20 mV at each edge, cell 7 falls 12 mV at the up edge | settle_down_ns = settle_ns 303.5, settle_up_ns 115.985 (a lost abs: 115.985); s_dip_mv 12 (a swapped sign: 20) |

settle_up_ns was already judged on its negative side: the up step comes from below its final
value, and step6_clean gives 0 without the abs. Tests post-sign-dnl, -inl, -tone, -vbp, -step,
-sdip and -cases-fresh; `tclsh tests/post.test`, 2026-12-25: 47 passed. The ramp's static SFDR
figures (sfdr_static_dbc, sfdr_static_spur_bin), new in tcl/post.tcl meanwhile, have no sign case
here: each bin's magnitude is a hypot, and their test is model.test's.

## Mutations

tests/mutate.tcl plants one mutation in a copy (build/mutate/PID/NAME: tcl/, the test files
with their cases, tests/all.tcl, what they read and signoff/cayda.toml) and runs the test file
there, or the copy's suite for the suite's mutations; the text it replaces must occur once, or
the mutation is an error. tests/mutate.test runs every one in the suite (about 30 s) and checks
that the tests listed below are among those that fail. Before: `tclsh tests/mutate.tcl -root
build/tests_helper/before`, a git archive of commit 527ee26's tests/ and tcl/; now: `tclsh
tests/mutate.tcl` on the working tree (tcl/post.tcl with the static SFDR figures); both
2026-12-25. The control, the copy unchanged, passes in both.

| mutation | file | at 527ee26 | now caught by |
|---|---|---|---|
| Cgd printed x 2 (figures' factor) | tcl/fit_y22.tcl | survived | fit-6.4 |
| Cjdb printed x 2 | tcl/fit_y22.tcl | survived | fit-6.4 |
| Gds printed x 2 | tcl/fit_y22.tcl | survived | fit-6.4 |
| D printed x 2 | tcl/fit_y22.tcl | survived | fit-6.4 |
| Rsub printed x 2 | tcl/fit_y22.tcl | fit-6.1 | fit-6.1, 6.4 |
| Cother printed x 2 | tcl/fit_y22.tcl | fit-6.1 | fit-6.1, 6.4 |
| Gs printed x 2 | tcl/fit_y22.tcl | survived | fit-6.4 |
| Cs printed x 2 | tcl/fit_y22.tcl | survived | fit-6.4 |
| Cgd fitted x 2 | tcl/fit_y22.tcl | fit-1.1 to 1.5, 3.4, 6.1 | also 1.7, 1.8, 6.4, 9.1 |
| Cjdb fitted x 2 | tcl/fit_y22.tcl | fit-1.1 to 1.5, 2.2, 3.4, 6.1 | also 1.7, 1.8, 6.4, 9.1, 9.3 |
| Gds fitted x 2 | tcl/fit_y22.tcl | 12 tests | 18 tests, among them 1.7 to 1.9, 6.4 |
| D fitted x 2 | tcl/fit_y22.tcl | fit-1.1 to 1.5 | also 1.7, 1.8, 6.4, 9.1 |
| S-node term off | tcl/fit_y22.tcl | survived | fit-1.7, 1.8, 6.4, 9.1 |
| Gdw term off | tcl/fit_y22.tcl | survived | fit-1.7, 1.9, 6.4, 9.1 |
| err_tol 5 -> 50 % (fit_5pct_mhz) | tcl/fit_y22.tcl | survived | fit-9.3 |
| branch_tol 5 -> 50 % (the fitter's error) | tcl/fit_y22.tcl | survived | fit-9.2 |
| abs off in the tone's error | tcl/post.tcl | survived | post-sign-tone |
| abs off in DNL | tcl/post.tcl | survived | post-sign-dnl |
| abs off in INL | tcl/post.tcl | survived | post-sign-inl |
| abs off in VBP drift | tcl/post.tcl | survived | post-sign-vbp |
| the dip's sign swapped | tcl/post.tcl | post-step-sdip | post-step-sdip, post-sign-sdip |
| abs off in the settle band | tcl/post.tcl | post-step-clean, -never | also post-sign-step |
| settle band's sign swapped | tcl/post.tcl | post-step-clean, -glitch | the same |
| settle_ns the last direction's | tcl/post.tcl | post-step-glitch | the same |
| settle_ns the first direction's | tcl/post.tcl | survived | post-sign-step |
| an error on the first line of tcl/fit_y22.tcl | the suite | exit 0 | exit 1, names fit_y22.test |
| an error between two tests of post.test | the suite | exit 0 | exit 1, names post.test |
| `return` between two tests of post.test | the suite | exit 0 | exit 1, names post.test |
| `exit 0` between two tests of post.test | the suite | exit 0 | exit 1, names post.test ("called exit") |
| `cleanupTests; return` mid-file in post.test | the suite | exit 0 | exit 1, names post.test |

The model's and the draw check's, added with those parts (`tclsh tests/mutate.tcl NAME ...` on the
working tree, 2026-12-25; the copy then also holds model/, rtl/cayda_decoder.sv,
benches/model_tb.sv, benches/ramp.frame, tests/model.test with its cases and
tests/draw_check.test):

| mutation | file | caught by |
|---|---|---|
| the fundamental's bin off by one | tcl/post.tcl (post::sfdr_of) | model-1.1, 1.1a, 1.1c |
| the spur search from bin 2 | tcl/post.tcl (post::sfdr_of) | spectrum-2.4, 2.7 |
| the spur search one bin short | tcl/post.tcl (post::sfdr_of) | spectrum-2.2, 2.3 |
| the static SFDR's tone read one code up | tcl/post.tcl (post::ramp) | model-1.1c |
| the cells' capacitance x 2 | model/cayda_dac.sv (side_c) | model-3.4, 3.5 |
| the cells' capacitance zero | model/cayda_dac.sv (side_c) | model-3.4, 3.5 |
| the pole without the cells' conductance | model/cayda_dac.sv (side_tau) | model-3.5 |
| the impedance from OUTP alone | model/cayda_dac.sv (zdiff_mohm) | model-3.4 |
| the impedance at code 127's state | benches/model_tb.sv | model-3.4 |
| a side's pole with on and off swapped | tcl/model_bench.tcl (mb::pole) | model-1.4 |
| the clock's rise without its end corner | tcl/gen_stimulus.tcl | stim-1.6 |
| the clock's edges twice as long | tcl/gen_stimulus.tcl | stim-1.6 |
| abs off in the per-cell check | tcl/draw_check.tcl | dc-1.3 |
| abs off in the SFDR check | tcl/draw_check.tcl | dc-1.5 |
| unary pair one code up | tcl/draw_check.tcl | dc-1.1 to dc-2.3 |

The step's tail (tail_lsb) and the sizing table (tcl/y22_sweep.tcl), added with the keep-alive (`tclsh tests/mutate.tcl NAME ...` on the
working tree, 2026-12-26):

| mutation | file | caught by |
|---|---|---|
| the window from 980 ns, not 490 | tcl/post.tcl (post::step) | post-step-tail, post-step-tail-late, post-step-tail-short |
| the window from the edge itself | tcl/post.tcl (post::step) | post-step-tail-clean, post-step-tail, post-step-tail-late, post-step-tail-short |
| abs off inside the window | tcl/post.tcl (post::tail) | post-step-tail-late (first survived: every case's worst point was the window's start or above the final value; the late case is now a dip) |
| abs off at the window's start | tcl/post.tcl (post::tail) | post-step-tail |
| one LSB the swing over 510 | tcl/post.tcl (post::step) | post-step-tail, post-step-tail-late |
| the window ends at the next CLK fall | tcl/post.tcl (post::step) | post-step-tail-late |
| the last step's tail, not the worst | tcl/post.tcl (post::step) | post-step-tail |
| \|dif\| without w | tcl/y22_sweep.tcl | ysw-1.1, ysw-1.2 |
| worst \|dif\| from tt alone | tcl/y22_sweep.tcl | ysw-1.1, ysw-1.2 |
| unit margin from tt, not ss_cold | tcl/y22_sweep.tcl | ysw-1.1, ysw-1.2 |
| every keep-alive length in one table | tcl/y22_sweep.tcl | ysw-1.1, ysw-1.2 |

None survives.

The power-down bench's post (tcl/post_pd.tcl, tests/post_pd.test on synthetic cycles written into
build/tests/post_pd/), added with the pd bench (`tclsh tests/mutate.tcl NAME ...` on the working
tree, 2026-12-26):

| mutation | file | caught by |
|---|---|---|
| the wake band 1 LSB, not 0.5 | tcl/post_pd.tcl | post-pd-wake, glitch, late, overshoot, small-glitch |
| one LSB the level over 255, not 127 | tcl/post_pd.tcl | post-pd-wake, overshoot, small-glitch |
| settled at 10 % a us, not 1 % | tcl/post_pd.tcl | post-pd-drift-3, post-pd-decay |
| the scan stops at the first sample outside the band | tcl/post_pd.tcl (pd::last_exit) | post-pd-wake, glitch, late, overshoot, small-glitch |
| power-down ends at PD's 50 % point | tcl/post_pd.tcl | post-pd-edge, post-pd-drift-ok |
| the slope over one us, not two | tcl/post_pd.tcl | post-pd-drift-ok |
| the mean's last piece dropped | tcl/post_pd.tcl (pd::mean) | post-pd-current and five more |
| abs off on the sample after an exit (e1) | tcl/post_pd.tcl (pd::last_exit) | survives: the sample before (e0, still with abs) marks the same exit, so the figure moves by at most one time step; not in the table |

## The suite's checks

tests/all.tcl keeps -singleproc 1 and the counts from the last cleanupTests. A file runs to its end
when the cleanupTests on its last line runs, once: the hook records the line each call came from
(`info frame`) and the tests since the file before. The suite fails, naming the file, when a file's
last command is not cleanupTests, when it never reaches it (an error while it loads, `return`),
when it calls exit (exit is redirected to an error while the suite runs, so it cannot end the
process with its own code), when cleanupTests runs from another line or more than once, or when
the file runs no test; and when runAllTests reports an error that none of these shows. The files
judged are those listed before the run, so a file written meanwhile is not judged. After each
file's cleanupTests the globals it created are removed: a scalar `e` left by one file had broken
another's array `e` (the CAYDA design notes, section The test harness), and the new fit tests met
it again (a scalar `m` against model.test's array) before this.

`tclsh tests/all.tcl`, 2026-12-25, 19:40 UTC: exit 0, 324 passed, 0 failed, 17 of 17 files ran to
their end (fit_y22.test 41, post.test 47, mutate.test 32, the other 14 files 204), 43 s wall. At
527ee26 the suite ran 224 tests in 14 files. In CI on a clean clone of 19e0d7f (2026-12-25): 377
passed, 0 failed, 18 of 18 files ran to their end.

## Open

- mutate.test takes about 30 s of the suite's time (each post.test run spawns tclsh for every case).
- tests/post.test keeps its work folder build/tests/post and deletes it at its end, as before; two
  suites run at once share it. The mutation copies are per process.
- Mutations on tcl/post.tcl replace its text as it stands; a rewrite of those lines makes the
  mutation an error (mutate.test fails) until the table follows.
