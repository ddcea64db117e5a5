# The corner crossings

Each block's shortest bench once at six crossings of process, supply, temperature and passives that
the sign-off's three corners (tt; ss_cold: ss, 1.62 V, 0 C, res and cap high; ff_hot: ff, 1.98 V,
85 C, res and cap low) leave out. Files: mk/crossings.mk (`make crossings`, not part of CI),
tcl/crossings.tcl, tests/crossings.test with tests/cases/crossings/.

## What it does

`make crossings` (after `make netlists layout`):

1. tcl/crossings.tcl writes a scratch configuration into build/crossings/, never under signoff/:
   crossings.limits.toml (kind, kit and models taken from the limits file that signoff/cayda.toml
   includes; the six crossings; the locked rows zout, settle and ifs copied with their values) and
   crossings.toml (that limits file included; signoff/cayda.toml's library, cells, spice options
   and the five benches below, copied from it at each run, so a change there follows). The scratch
   configuration cannot include the locked limits file: included files add up and none can
   override another, so the lock's corners would run too. A row the lock lacks, a bench the
   configuration lacks, a row held to some corners or a block the generator does not know stops it.
2. `signoff validate` reads the scratch configuration (it accepts processes sf and fs and the res
   and cap keys).
3. Thirty runs, three at once (xargs -P 3), each `signoff sim build/crossings/crossings.toml BENCH
   --corner X --samples 0 --out build/crossings/X/BENCH`, no mismatch: step, op (--schematic),
   latch (--schematic), zout, cell_y22, the steps first. Each run's output and exit code are kept
   beside its folder (X/BENCH.log, X/BENCH.rc, X/BENCH.cmd).
4. tcl/crossings.tcl gathers every figure each deck echoes (run.log) and each post script prints
   (post.log) into build/crossings/table.md, each against its row or budget, and exits 1 if a run
   is missing or failed, a figure is missing or not a number, or a figure misses; the table is
   written first. A failed run's figures are never read.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| x_ss_hv | ss | 1.98 V | 0 C | high |
| x_ff_lv | ff | 1.62 V | 85 C | low |
| x_ss_lv_rclow | ss | 1.62 V | 0 C | low |
| x_ff_hv_rchigh | ff | 1.98 V | 85 C | high |
| x_sf | sf | 1.8 V | 27 C | typical |
| x_fs | fs | 1.8 V | 27 C | typical |

Judged: the rows zout (zout.zdiff_mohm >= 1 MOhm), settle (step.settle_ns <= 250 ns) and ifs
(step.ifs_ua 29.44 to 34.56 uA, and the op bench's ifs_ua against the same band), with the locked
values; the headroom budget (the CAYDA design notes, section Headroom; the CAYDA architecture,
section Budgets): margin_unit_v, margin_ref_v and margin_vbounit_v (a unit source in the bias's VBO
branch) >= 0.1 V, margin_casc_v, margin_rcasc_v and margin_sink_v > 0, vbo_v >= 0.15 V, vout_v <=
0.50 V, drop_sw_v <= 0.05 V, ibias_extra_ua <= 3 uA; the latch's budgets: r2_margin_v >= 0, skew_ns
<= 1 ns, power_uw <= 0.4 uW; the fitter: fit_err_pct <= 5 %. A figure that meets a lone upper bound
only by being negative misses. Every other figure is printed for reading only.

What the crossings do not cover: mismatch (no samples), and the ramp, tone and model benches (DNL,
INL, the function, power, SFDR, the model's match); the sign-off judges those at its three corners
only. op, latch and cell_y22 are schematic throughout (op with --schematic simulates the array's
schematic); zout and step simulate the drawn array as the sign-off command extracts it
(capacitance only), inside bias, latches, clock buffer, decoder and loads that are schematic.

## Run

`make -o netlists -o layout crossings`, 2026-12-25, 19:32:58 to 19:40:56 UTC (7 min 58 s wall, 23.0
min of CPU, three runs at once on a machine shared with other work); folder build/crossings/. The
`-o` options kept make from rebuilding the xschem netlists, the generated array and the drawn
array's GDS, which it saw as older than their sources after the commit that renamed the
documentation folder and changed only comments in those sources; regenerated into a scratch folder,
the leaf netlists and the array assembly were equal, byte for byte, to the built ones (the GDS was
not redrawn: its script's change was a comment). The tree had other helpers' uncommitted changes at
the time (among them the order of Xbias and Xarr in spice/cayda_top.spice, which with no mismatch
moves nothing, and a new bench in signoff/cayda.toml, which the generator left out). Result: 30 of
30 runs ended, every figure was read and every figure met its row or budget; the command exited 0.
Each step run took 135 to 162 s of analysis (22,296 to 22,688 transient iterations).

The table, as tcl/crossings.tcl wrote it (build/crossings/table.md, less its heading):

Runs:

| bench | x_ss_hv | x_ff_lv | x_ss_lv_rclow | x_ff_hv_rchigh | x_sf | x_fs |
|---|---|---|---|---|---|---|
| step | ok | ok | ok | ok | ok | ok |
| op | ok | ok | ok | ok | ok | ok |
| latch | ok | ok | ok | ok | ok | ok |
| zout | ok | ok | ok | ok | ok | ok |
| cell_y22 | ok | ok | ok | ok | ok | ok |

### step

| figure | budget | x_ss_hv | x_ff_lv | x_ss_lv_rclow | x_ff_hv_rchigh | x_sf | x_fs |
|---|---|---|---|---|---|---|---|
| settle_ns | <= 250 (row settle) | 120.68 | 86.321 | 80.709 | 129.07 | 102.51 | 99.692 |
| settle_up_ns |  | 118.06 | 83.697 | 78.23 | 126.27 | 99.745 | 97.335 |
| settle_down_ns |  | 120.68 | 86.321 | 80.709 | 129.07 | 102.51 | 99.692 |
| ifs_ua | 29.44 to 34.56 (row ifs) | 32.256 | 32.179 | 32.137 | 32.297 | 32.193 | 32.227 |
| s_dip_mv |  | 342.02 | 309.11 | 259.87 | 394.02 | 312.92 | 335.06 |
| vbp_drift_mv |  | 0.0015874 | 0.0013319 | 0.001307 | 0.0017104 | 0.0014814 | 0.0013593 |
| tran_iterations |  | 22688 | 22398 | 22369 | 22617 | 22604 | 22296 |
| tran_accepted |  | 9828 | 9780 | 9773 | 9826 | 9800 | 9786 |
| tran_rejected |  | 227 | 205 | 175 | 227 | 221 | 176 |
| analysis_cpu_s |  | 147.36 | 135.78 | 135.22 | 162.34 | 145.87 | 155.37 |

### op (--schematic)

| figure | budget | x_ss_hv | x_ff_lv | x_ss_lv_rclow | x_ff_hv_rchigh | x_sf | x_fs |
|---|---|---|---|---|---|---|---|
| vbp_v |  | 0.72216 | 0.49539 | 0.36271 | 0.85481 | 0.53517 | 0.63587 |
| vbo_v | >= 0.15 | 0.80787 | 0.69611 | 0.45375 | 1.0509 | 0.62411 | 0.85106 |
| vs_v |  | 1.4645 | 1.0307 | 1.1181 | 1.3769 | 1.2858 | 1.2264 |
| vc_v |  | 1.4628 | 1.0281 | 1.1154 | 1.3751 | 1.2836 | 1.2245 |
| vout_v | <= 0.50 | 0.44778 | 0.35562 | 0.33421 | 0.47644 | 0.40075 | 0.40117 |
| voutn_v |  | 0.0017577 | 0.0013967 | 0.0013118 | 0.0018712 | 0.0015729 | 0.0015754 |
| ifs_ua | 29.44 to 34.56 (row ifs) | 32.23 | 32.155 | 32.109 | 32.273 | 32.168 | 32.201 |
| ioutp_ua |  | 32.103 | 32.03 | 31.984 | 32.147 | 32.042 | 32.075 |
| vds_unit_v |  | 0.51518 | 0.58898 | 0.50156 | 0.60281 | 0.51387 | 0.57333 |
| margin_unit_v | >= 0.1 | 0.2512 | 0.30479 | 0.23801 | 0.31816 | 0.24902 | 0.30857 |
| drop_sw_v | <= 0.05 | 0.0014709 | 0.0023239 | 0.0024311 | 0.0014899 | 0.001954 | 0.0016135 |
| margin_sw_v |  | -0.66216 | -0.69562 | -0.46923 | -0.86641 | -0.57036 | -0.74583 |
| margin_casc_v | > 0 | 0.95452 | 0.58185 | 0.71804 | 0.81205 | 0.81683 | 0.7462 |
| vds_ref_v |  | 0.51891 | 0.59989 | 0.51316 | 0.60491 | 0.5213 | 0.58154 |
| margin_ref_v | >= 0.1 | 0.25493 | 0.3157 | 0.24961 | 0.32026 | 0.25645 | 0.31678 |
| margin_vbounit_v | >= 0.1 | 0.93885 | 0.63841 | 0.57993 | 0.99738 | 0.82623 | 0.75941 |
| margin_rcasc_v | > 0 | 0.67145 | 0.42672 | 0.67568 | 0.42305 | 0.67183 | 0.49713 |
| margin_sink_v | > 0 | 0.63585 | 0.49618 | 0.28224 | 0.85049 | 0.44458 | 0.67136 |
| ibias_ua |  | 3.0374 | 3.0194 | 3.0046 | 3.0463 | 3.0229 | 3.0296 |
| ibias_extra_ua | <= 3 | 2.0302 | 2.0145 | 2.001 | 2.0378 | 2.0176 | 2.0232 |

### latch (--schematic)

| figure | budget | x_ss_hv | x_ff_lv | x_ss_lv_rclow | x_ff_hv_rchigh | x_sf | x_fs |
|---|---|---|---|---|---|---|---|
| crossing_v |  | 0.11041 | 0.084045 | 0.056075 | 0.13958 | 0.063649 | 0.1259 |
| crossing_fall_a_v |  | 0.11033 | 0.083826 | 0.055459 | 0.13894 | 0.062686 | 0.1259 |
| crossing_rise_a_v |  | 0.11041 | 0.084045 | 0.056075 | 0.13958 | 0.063649 | 0.12569 |
| crossing_fall_b_v |  | 0.099683 | 0.077376 | 0.054054 | 0.12296 | 0.060696 | 0.1136 |
| crossing_rise_b_v |  | 0.094705 | 0.077678 | 0.054826 | 0.12488 | 0.059027 | 0.10822 |
| delay_ns |  | 0.762 | 0.77 | 1.114 | 0.557 | 0.778 | 0.774 |
| skew_ns | <= 1 | 0.153 | 0.166 | 0.19 | 0.138 | 0.151 | 0.165 |
| power_uw | <= 0.4 | 0.30233 | 0.21447 | 0.1926 | 0.34564 | 0.24329 | 0.25895 |
| vs_v |  | 1.4583 | 1.0241 | 1.1127 | 1.3692 | 1.2795 | 1.2198 |
| vth_sw_v |  | 0.51388 | 0.1179 | 0.5137 | 0.11812 | 0.51555 | 0.17371 |
| r2_bound_v |  | 0.84438 | 0.80621 | 0.49904 | 1.151 | 0.66401 | 0.9461 |
| r2_margin_v | >= 0 | 0.73396 | 0.72216 | 0.44297 | 1.0115 | 0.60036 | 0.8202 |
| r2_margin_fall_a_v |  | 0.73405 | 0.72238 | 0.4436 | 1.0122 | 0.60132 | 0.8202 |
| r2_margin_rise_a_v |  | 0.73396 | 0.72216 | 0.44297 | 1.0115 | 0.60036 | 0.8204 |
| r2_margin_fall_b_v |  | 0.81461 | 0.80354 | 0.51642 | 1.0995 | 0.63908 | 0.93469 |
| r2_margin_rise_b_v |  | 0.81947 | 0.80324 | 0.51561 | 1.0975 | 0.64074 | 0.94002 |
| rise_ns |  | 1.565 | 1.789 | 2.396 | 1.32 | 1.841 | 1.522 |
| fall_ns |  | 0.271 | 0.297 | 0.319 | 0.256 | 0.243 | 0.319 |
| clkfall_ns |  | 0.435 | 0.42 | 0.512 | 0.337 | 0.372 | 0.452 |
| clk_uw |  | 0.89968 | 0.62576 | 0.57156 | 1.0092 | 0.74884 | 0.73831 |
| dec_uw |  | 2.3872 | 1.8614 | 1.5903 | 3.7001 | 2.0298 | 2.078 |
| leak_uw |  | 0.00069654 | 0.0044515 | 0.0005506 | 0.0077029 | 0.00050471 | 0.0010986 |
| glitch_v |  | 0.000122 | 0.000146 | 9.6e-05 | 0.000124 | 0.000111 | 0.00013 |

### zout

| figure | budget | x_ss_hv | x_ff_lv | x_ss_lv_rclow | x_ff_hv_rchigh | x_sf | x_fs |
|---|---|---|---|---|---|---|---|
| vout_p_v |  | 0.225 | 0.17866 | 0.16793 | 0.23936 | 0.20136 | 0.20156 |
| vout_n_v |  | 0.225 | 0.17866 | 0.16793 | 0.23937 | 0.20136 | 0.20157 |
| ip_ua |  | 16.131 | 16.091 | 16.071 | 16.15 | 16.099 | 16.115 |
| in_ua |  | 16.131 | 16.092 | 16.071 | 16.151 | 16.099 | 16.116 |
| zdiff_mohm | >= 1.0 (row zout) | 6.2192 | 5.9955 | 5.9302 | 6.2793 | 5.9836 | 6.2683 |

### cell_y22

| figure | budget | x_ss_hv | x_ff_lv | x_ss_lv_rclow | x_ff_hv_rchigh | x_sf | x_fs |
|---|---|---|---|---|---|---|---|
| idc_ua |  | 2.0146 | 2.0098 | 2.007 | 2.0172 | 2.0107 | 2.0127 |
| vbo_v |  | 0.80787 | 0.69611 | 0.45375 | 1.0509 | 0.62411 | 0.85106 |
| vs_v |  | 1.4574 | 1.0248 | 1.1137 | 1.3678 | 1.2794 | 1.2196 |
| y22_re_ns |  | 1.3496 | 1.1094 | 1.7812 | 0.86341 | 1.4217 | 1.0879 |
| y22_im_ff |  | 5.6257 | 6.0113 | 6.1956 | 5.4593 | 6.0706 | 5.4909 |
| gds_500k_ns |  | 1.3496 | 1.1094 | 1.7811 | 0.86339 | 1.4216 | 1.0879 |
| cgd_500k_ff |  | 0.20525 | 0.304 | 0.22405 | 0.2695 | 0.22718 | 0.25383 |
| cjdb_500k_ff |  | 2.925 | 2.865 | 3.1616 | 2.6445 | 3.1513 | 2.6164 |
| rsub_est_kohm |  | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 |
| rsub_term_ns |  | 2.7021e-05 | 2.5924e-05 | 3.157e-05 | 2.2088e-05 | 3.1363e-05 | 2.1621e-05 |
| d_sub |  | 2.9406e-06 | 2.8802e-06 | 3.1784e-06 | 2.6586e-06 | 3.168e-06 | 2.6303e-06 |
| iw_re_ns |  | -0.0073061 | -0.011557 | -0.0083965 | -0.0099972 | -0.0084357 | -0.0090427 |
| cother_500k_ff |  | 2.4954 | 2.8423 | 2.8099 | 2.5453 | 2.6922 | 2.6206 |
| gds_ns |  | 1.0104 | 0.79312 | 1.3198 | 0.62178 | 1.0347 | 0.81439 |
| gds_ns_lo |  | 1.0072 | 0.79049 | 1.3152 | 0.61991 | 1.0314 | 0.81195 |
| gds_ns_hi |  | 1.0247 | 0.80984 | 1.3367 | 0.63536 | 1.0505 | 0.82796 |
| cgd_ff |  | 0.15445 | 0.1664 | 0.15452 | 0.16614 | 0.16014 | 0.16023 |
| cgd_ff_lo |  | 0.15442 | 0.16629 | 0.15448 | 0.16605 | 0.16011 | 0.16018 |
| cgd_ff_hi |  | 0.15446 | 0.16641 | 0.15452 | 0.16615 | 0.16015 | 0.16024 |
| cjdb_ff |  | 2.7652 | 2.6588 | 2.9658 | 2.475 | 2.9616 | 2.4485 |
| cjdb_ff_lo |  | 2.7646 | 2.6571 | 2.9651 | 2.4735 | 2.961 | 2.4477 |
| cjdb_ff_hi |  | 2.7661 | 2.6598 | 2.9668 | 2.4758 | 2.9627 | 2.4493 |
| rsub_kohm |  | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 |
| rsub_kohm_lo |  | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 |
| rsub_kohm_hi |  | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 |
| cother_ff |  | 2.6752 | 3.1558 | 3.0448 | 2.7923 | 2.9187 | 2.8544 |
| cother_ff_lo |  | 2.5935 | 3.0686 | 2.9445 | 2.7221 | 2.8261 | 2.7799 |
| cother_ff_hi |  | 2.8146 | 3.291 | 3.222 | 2.8992 | 3.0695 | 2.9684 |
| d_500k |  | 2.7798e-06 | 2.6729e-06 | 2.9815e-06 | 2.4881e-06 | 2.9773e-06 | 2.4615e-06 |
| d_500k_lo |  | 2.7793e-06 | 2.6712e-06 | 2.9808e-06 | 2.4866e-06 | 2.9767e-06 | 2.4607e-06 |
| d_500k_hi |  | 2.7808e-06 | 2.6739e-06 | 2.9826e-06 | 2.4889e-06 | 2.9784e-06 | 2.4623e-06 |
| s_gs_ns |  | 3529.8 | 2090.2 | 4321.3 | 1792.6 | 3615.8 | 2218.7 |
| s_gs_ns_lo |  | 2451.8 | 1371.9 | 3169.6 | 1122.3 | 2558.9 | 1438.9 |
| s_gs_ns_hi |  | 4607.7 | 2808.4 | 5473.1 | 2462.8 | 4672.7 | 2998.6 |
| s_cs_ff |  | 62.791 | 60.042 | 64.215 | 59.124 | 63.748 | 58.828 |
| s_cs_ff_lo |  | 58.648 | 57.201 | 60.047 | 56.347 | 59.81 | 55.834 |
| s_cs_ff_hi |  | 66.935 | 62.884 | 68.383 | 61.9 | 67.685 | 61.821 |
| fit_err_pct | <= 5 | 1.4781 | 1.4746 | 1.6537 | 1.3058 | 1.5543 | 1.3795 |
| fit_err_band_pct |  | 1.4781 | 1.4746 | 1.6537 | 1.3058 | 1.5543 | 1.3795 |
| fit_5pct_mhz |  | 100 | 100 | 100 | 100 | 100 | 100 |

## Misses and blocks that stop working

None. No run failed and no figure missed its row or budget at any crossing.

## Reading

The worst of each judged figure over the crossings, against the worst of the sign-off's three
corners. The corners' figures: op at all three, latch at ss_cold and ff_hot and cell_y22 at
ss_cold rerun for this comparison (`signoff sim signoff/cayda.toml BENCH --corner C --samples 0`,
op and latch with --schematic, 2026-12-25, build/crossings_probe/corners/); latch, cell_y22, step
and zout at tt from the same day's tt runs in build/crossings_probe/ (settle_ns 101.13, zdiff_mohm
6.1212, as in CI); step and zout at ss_cold and ff_hot from CI (the CAYDA design notes, section
The whole IP with the array extracted), and cell_y22 at ff_hot from the design notes, section The
Y22 fitter. Same benches and options throughout.

| figure | worst over the crossings (where) | worst at tt, ss_cold, ff_hot (where) | limit |
|---|---|---|---|
| step settle_ns | 129.07 (x_ff_hv_rchigh) | 122.0 (ss_cold) | <= 250 |
| step ifs_ua | 32.137 to 32.297 | 32.132 to 32.299 | 29.44 to 34.56 |
| zout zdiff_mohm | 5.930 (x_ss_lv_rclow) | 5.870 (ss_cold) | >= 1 |
| op margin_unit_v | 0.238 (x_ss_lv_rclow) | 0.234 (ss_cold) | >= 0.1 |
| op margin_ref_v | 0.250 (x_ss_lv_rclow) | 0.250 (ss_cold) | >= 0.1 |
| op margin_casc_v | 0.582 (x_ff_lv) | 0.609 (ss_cold) | > 0 |
| op margin_rcasc_v | 0.423 (x_ff_hv_rchigh) | 0.423 (ff_hot) | > 0 |
| op margin_sink_v | 0.282 (x_ss_lv_rclow) | 0.282 (ss_cold) | > 0 |
| op vbo_v | 0.454 (x_ss_lv_rclow) | 0.454 (ss_cold) | >= 0.15 |
| op vout_v | 0.476 (x_ff_hv_rchigh) | 0.446 (ss_cold) | <= 0.50 |
| latch r2_margin_v | 0.443 (x_ss_lv_rclow) | 0.445 (ss_cold) | >= 0 |
| latch skew_ns | 0.190 (x_ss_lv_rclow) | 0.191 (ss_cold) | <= 1 |
| latch power_uw | 0.3456 (x_ff_hv_rchigh) | 0.3459 (ff_hot) | <= 0.4 |
| cell_y22 fit_err_pct | 1.65 (x_ss_lv_rclow) | 1.65 (ss_cold) | <= 5 |

Three figures are worse at a crossing than at any sign-off corner; none misses.

- Settling: the worst step is at x_ff_hv_rchigh, 129.07 ns, 7 ns over ss_cold's 122.0, a margin of
  121 ns. The load sets it (the CAYDA architecture, section Budgets: 6.2 load time constants plus
  the latch and switch): the load's resistance, read from the zout bench's held mid-scale voltage
  over its current, is 14.82 kOhm at x_ff_hv_rchigh against 13.95 kOhm at x_ss_hv (the poly resistor
  is higher hot), and settle_ns over that resistance is 8.7 ns per kOhm at res and cap high against
  7.7 at res and cap low. The sign-off's corners pair res and cap high with 0 C, so the slowest
  load, high and hot, is in none of them.
- The output voltage: vout_v (OUTP at code 255) is 0.476 V at x_ff_hv_rchigh, 24 mV under the budget
  of 0.50 V, for the same reason (the highest load resistance). The budget is written at ss_cold
  with I_FS + 8 %; scaled the same way here it would be 0.514 V. That is not a headroom miss: at
  1.98 V the output cascode keeps 0.81 V of |Vds| - |Vdsat| there (margin_casc_v). Whether the mixer
  input takes 0.51 V is for the lead to judge; nothing in the sign-off judges it.
- The output cascode's margin: 0.582 V at x_ff_lv (ff, 1.62 V, 85 C), under ss_cold's 0.609 V. Its
  |Vds| is the same as at ss_cold (0.672 V against 0.673 V: the cell's S node, 1.031 V against
  1.122 V, is lower by about as much as the output, 0.356 V against 0.446 V); what differs is its
  |Vdsat|, 0.091 V against 0.065 V. The cascode runs near weak inversion, where |Vdsat| follows kT/q
  (358 K against 273 K is 1.31; 0.065 x 1.31 = 0.085), and the hot corners show it too (0.085 V at
  ff_hot, 0.087 V at x_ff_hv_rchigh), but only x_ff_lv pairs the hot |Vdsat| with the low supply's
  |Vds|. The margin is still 0.58 V.

Elsewhere the crossings follow the corners. The headroom's least margins (the unit source, VBO and
its sink) and the latch's crossing margin, delay (1.114 ns) and skew are at x_ss_lv_rclow, which
differs from ss_cold only in its passives: its op figures are within 5 mV of ss_cold's but for the
output and what it sets (vout_v 0.334 V against 0.446 V, so margin_casc_v 0.718 V against 0.609 V;
the cell's S node sits 4 mV lower, so the unit sources' margin is 0.238 V against 0.234 V), and its
latch's crossing margin, delay and skew are within 2 mV and 1 ps of ss_cold's. The latch's power is
highest at x_ff_hv_rchigh and ff_hot alike (0.346 uW, 13 % under 0.4). sf and fs sit between the
corners in every judged figure. Nothing here calls for a change of circuit.

## Tests

tests/crossings.test (34 tests, `tclsh tests/crossings.test`, 2026-12-25: 34 passed; the whole
suite `tclsh tests/all.tcl`: 368 passed, 18 of 18 files ran to their end): the scratch
configuration from a small fixture configuration (its own corners and row values, a multi-line
array, a bench that is dropped, a fault): the six crossings and only them, the three rows with the
fixture's values, the kept blocks and the five benches; a lock without a row, a configuration
without a bench, an unknown block and a row held to some corners each an error; the project's own
configuration generated and read by `signoff validate`. The figure names against the five decks'
echo lines and against what tcl/post.tcl (step) and tcl/fit_y22.tcl print on their own test
cases; the budgets against the list above; the run order and flags; `run` with a stand-in sign-off
command (its exit code and output kept). The table from fixture run folders of two crossings and
three benches: good (figures just inside their bounds, exit 0), a missing run, a run folder without
its exit code, an exit code that is not a number, a failed run (its figures, which would pass, not
read), a missing figure, no post.log, a row missed above and below its band, op's ifs_ua out of the
band, a design budget missed, a strict bound met only by equality, a figure that is not a number,
a negative figure under a lone upper bound, a figure printed twice whose second value misses, and
no limits file: each fails, none reads as a pass.

Mutations of tcl/crossings.tcl, each on a copy with the test file and its cases (build/
crossings_probe/mut/), all caught: a unit margin's budget x 2 (2.4, 3.1, 3.11), "> 0" made ">= 0"
(2.4, 3.12), vout's budget x 10 and the latch power's x 2 (2.4), the fit error's x 10 (2.4), the
rows' min and max swapped (3.1 and five more), a failed run read as ended (3.5), a missing figure
not counted (3.6, 3.7), one failure let pass (3.2 to 3.15), the negative-figure rule off (3.14),
post figures read from run.log (3.1, 3.8, 3.9), x_ss_hv's supply 1.8 V and x_ff_hv_rchigh's
passives low (1.1), every bench kept (1.3), the lock's corners copied (1.1), only the first of a
figure's values judged (3.15), op's ifs_ua no longer judged by the ifs row (3.1, 3.10), stretch
rows judged (3.1, 3.15), the exit code lost (4.1), --samples 0 dropped (4.1, 4.2), --schematic
dropped from op (2.5, 4.2), an unknown block dropped (1.7), a missing row let pass (1.5), a missing
run read as ended (3.2 to 3.4, 3.17), nan taken as a number (3.13), a deck figure dropped from the
list (2.1), the ifs row not copied (1.2). The copy unchanged passes. None survived. The make recipe
itself (-P 3, the exit after the table) is not under test; it was run once, above.
