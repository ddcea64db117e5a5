# Power-down and two's complement in the model, the logic bench and the flow

Files: model/cayda_dac.sv, benches/logic_tb.sv, benches/model_tb.sv, benches/model_cont_tb.sv,
flow/cayda_decoder.sdc, flow/corners.tcl, flow/flow.tcl, tests/model.test (model-4.1, 4.2) with
tests/cases/model/pd_wake_tb.sv, tests/flow.test (flow-7.1 to 7.6) with tests/cases/flow/,
tests/mutate.tcl and tests/mutate.test.

## The model

Ports, in cayda_top's order: clk, rst_n, pd, twos, code, then i_outp, i_outn, v_outp, v_outn.
Parameters: PARAMS and TSTEP as before, and T_WAKE (ns, 12,849), the pd bench's wake_us at tt:
`signoff sim signoff/cayda.toml pd --corner tt --out build/i13/pd9_tt` (2026-12-26, extracted
array, the bias as committed with issue 13). The model bench does not measure it, so one figure
stands for every corner (the same runs: 12.41 us at ss_cold, 13.02 us at ff_hot).
The transistors' wake is not one exponential: VBP falls from VDD for about 4 us, charged by the
1 uA reference, before any unit conducts, and the output then rises faster than the model's
exponential, without overshoot; the two agree at the 0.5 LSB point only.

- twos goes to the decoder RTL, which inverts code[7] before the decode.
- The kit clock gate as it is: a latch that takes not pd while CLK is low and holds it while CLK
  is high, ANDed with CLK. The gated clock clocks the register (rise) and the latch drivers (a fall
  from high; the gated clock's first value at time 0 is no fall, and a fall to X leaves them X).
  A CLK pulse therefore reaches both whole or not at all: it passes when PD was low just before
  its rise. PD rising while CLK is high lets that pulse's fall through.
- pd, asynchronous: the sources go off at once. Each side's end value becomes 0 and its load voltage
  falls through that side's own pole, the one it has in the held switch state (the cells'
  conductance and capacitance kept: in power-down they carry no current, and their conductance is
  under 1 % of the load's).
- The wake: from PD's fall each side's source term (I + G vmid) comes back as 1 - exp(-t /
  TAU_WAKE), one exponential for the bias' recovery from the 1 uA reference.
  TAU_WAKE = T_WAKE / ln(level / 0.5 LSB) with the level of full scale: the pd bench measures at
  code 255, where V(OUTP) - V(OUTN) is 127 LSB, so TAU_WAKE = T_WAKE / ln 254 = T_WAKE / 5.537;
  2.320 us for 12.849 us.
- Each event (the switches move, PD rises or falls) starts a segment
  V(t) = vf + a exp(-t / TAU_WAKE) + b exp(-t / tau) from the voltage it finds, vf the end value,
  a what is still to wake, b the pole's own part; the outputs are updated at the event and every
  TSTEP. At nominal values the load's current is the sources' current exactly (zero at once in
  power-down, k x 125 nA x (1 - exp(-t / TAU_WAKE)) in the wake); with admittances the sides'
  own capacitance discharges into the loads too.
- RST_N in power-down is the RTL's: the register resets asynchronously; the latch drivers keep what
  they hold until a gated fall, so a reset between PD's rise (CLK high) and the fall that still
  passes reaches them as code 128, and any other reset in power-down reaches them only if it is
  still in the register at the first gated fall after the wake.
- An X or Z in the latch drivers or on pd makes the outputs NaN until they are known again.

The model's own wake, read as the pd bench reads it (tests/cases/model/pd_wake_tb.sv, every
nanosecond, from PD's fall until V(OUTP) - V(OUTN) stays within 0.5 LSB of its level before
power-down, LSB = that level / 127), with T_WAKE = 14.5 us (model-4.1): 14.5125 us at nominal values, 14.5135 us with the hand-made
admittances of tests/cases/model/params_known.txt (T_WAKE and the load's lag of about one pole);
with T_WAKE = 5 us, 5.0135 us. Each side's voltage 20 ns after PD's rise is e^(-20 ns / its pole):
13.734 ns on OUTP, 13.511 ns on OUTN with params_known.txt (model-4.2).

## The logic bench

benches/logic_tb.sv, the model at nominal values with TSTEP 5 ns (the outputs' resolution; the
values are the closed form at each update), judged against a reference of its own: a CLK pulse
reaches the register and latch drivers when PD was low just before its rise; the level of a code
is c (offset binary) or its signed value + 128 (twos: 0x7f full scale, 0x80 zero scale); the
decode by shift and subtract; the sources' share 1 - exp(-t / tw) from PD's fall, tw =
T_WAKE / ln 254 from the model's T_WAKE. From each CLK fall it judges d at fall + 1 ns and
1 ns either side of the rise, the latch drivers at fall + 1 ns, and the outputs 25.5 ns after the
rise and 0.5 ns before the next fall: the currents at any instant (within 0.001 LSB), the voltages
once 200 ns have passed since a PD edge (R I (1 - tw / (tw - 12.5 ns) exp(-t / tw)) in the wake;
0.01 LSB after the rise, 0.001 LSB before the fall). At each PD rise 200 ns clear of a fall and of
another PD edge, the currents 25.5 ns on are judged zero and the voltages their value at the rise
times exp(-t / 12.5 ns). A monitor counts every change that leaves an X or Z in d, the latch
drivers or the gated clock, and every NaN in an output.

Stimulus (4,010 periods):
- the lead-in in reset and the asynchronous reset between edges, as before;
- both formats at every code (rising; offset binary falling as well; scrambled k x 167 + 89; 13
  jumps), and TWOS moved under a fixed code;
- PD entered and left at every nanosecond of the period, one cycle each: PD rises at fall + o for
  o = 0 .. 499 and falls two periods later at fall + (7 o + 123) mod 500, the codes moving
  throughout, TWOS 0 and 1 in turn. This takes in PD at the fall itself, just after it, with CLK
  low, 1 ns before the rise, 1 ns after it and with CLK high. The rise itself (o = 250) is
  replaced by 251: there the gate's setup is broken and the simulator's event order would decide
  (the kit gate gives a whole pulse or none there, by the review's 1 ps steps);
- RST_N low in power-down, 12 cases: released in power-down or after the wake, five of them
  between a PD rise with CLK high and the fall that still passes;
- CLK stopped low and stopped high in power-down, PD entering or leaving while it is stopped;
- a last wake at full scale (TWOS, 0x7f), 70 periods, to within 0.001 LSB.

Run: `signoff sim signoff/cayda.toml logic --out build/modes_logic`, 2026-12-26, 12.7 s wall (the
bench about 2.4 s): checks = 47,640 (d 12,017, latch drivers 4,005, outputs at 8,010 instants,
the fall after PD's rise at 310), failures = 0, reset_unknowns = 0. The planted fault
tests/faults/therm_off_by_one.patch on a copy: 35,810 failures.

## The flow

flow/cayda_decoder.sdc: TWOS is timed as CODE is (a buf_2 driver, 250 ns after CLK rise), not
false-pathed though static in use. CLK's driver is now the clock gate's GCLK
(sky130_fd_sc_hd__dlclkp_4), which drives the decoder's clock in cayda_top. flow/corners.tcl adds
an inputs section to 6_corners.rpt: each data input's worst setup (or recovery) and hold (or
removal) slack at each corner, "none" when no path times it. flow/flow.tcl reads the routed
netlist's inputs (6_final.v) and fails unless each but clk has all four; it prints them as notes.
The flow works in $SIGNOFF_DIR/flow under the sign-off command (so --out holds it), in build/flow
otherwise.

Run: `signoff sim signoff/cayda.toml flow --out build/modes_flow`, 2026-12-26, 67 s wall on 2 cores,
routed: drc_violations 0, antenna_violations 0, period 500 ns, derate 5 %, setup/hold slack
247.0021 / 249.1839 ns at slow, 248.3597 / 249.4697 ns at fast; 812 um2 of cells (24 %).
TWOS: pin on met3 at the west edge, routed through input10 (buf_1) to the xnor2 _08_ with
code[7]; setup slack 248.4957 ns at slow and 249.5520 at fast, hold 250.2951 and 250.0625 ns;
code[7], on the same gate, 248.4725 and 249.5311 setup.

With TWOS left out of set_input_delay (a copy, the same command's script run by hand,
2026-12-26), every slack figure was the same as above and the inputs section read "none" for TWOS:
flow/flow.tcl exits 1 on it; the reader before this change would have passed it.

## Mutations

Each on a copy (tests/mutate.tcl, run by tests/mutate.test); caught means a test of the named file
failed.

| mutation | where | caught by | logic bench |
|---|---|---|---|
| twos_wrong_bit: twos inverts code[6] | rtl/cayda_decoder.sv | logic-3.1 | 18,099 failures |
| twos_not_passed: the model ties the decoder's twos low | model | logic-3.1 | 18,099 failures |
| gate_latch_clk_high: the gate's latch open while CLK is high | model | logic-3.1 | 2,836 failures |
| gate_not_latched: GATE straight to the AND | model | logic-3.1 | 2,836 failures |
| register_ungated: the register on CLK | model | logic-3.1 | 3,039 failures |
| drivers_ungated: the latch drivers on CLK | model | logic-3.1 | 88 failures (the resets in power-down show it) |
| drivers_reset: the latch drivers reset with RST_N | model | logic-3.1 | 96 failures |
| drivers_start_unknown: the latch drivers start X | model | logic-3.1 | 0 failures, 3 unknowns |
| pd_sources_on: power-down leaves the sources on | model | logic-3.1 | 8,668 failures |
| pd_voltage_at_once: the load voltages drop to 0 at PD's rise | model | logic-3.1 | 616 failures |
| wake_tau_x2: TAU_WAKE x 2 | model | logic-3.1 | 12,848 failures |
| wake_from_pd_rise: the wake timed from PD's rise | model | logic-3.1 | 12,629 failures |
| wake_tau_x2_model: TAU_WAKE x 2 | model | model-4.1, model-4.2 | |
| wake_fixed: TAU_WAKE from 14.5 us, not T_WAKE | model | model-4.2 | |
| pd_one_pole_model: both sides on OUTP's pole | model | model-3.5, model-4.2 | |
| flow_untimed_input: "none" accepted | flow/flow.tcl | flow-7.3, flow-7.6 | |
| flow_inputs_unlisted: a netlist input missing from the report accepted | flow/flow.tcl | flow-7.4 | |
| flow_bus_short: code[7] not read from the netlist | flow/flow.tcl | flow-7.1 | |

One mutation tried first survived: the latch drivers' condition on CLK inside the block still
triggered by the gated clock, which behaves the same (an equivalent mutant); the one in the table
triggers on CLK.

## Open

- T_WAKE is the pd bench's tt figure; one figure for every corner (12.4 to 13.0 us over them).
- The wake's shape: one exponential stands for the bias' recovery. Not yet compared with the pd
  bench's wave.
- The model leaves out the leakage in power-down (17 to 20 nA in the check run): its outputs go to 0.
- A PD edge exactly at a CLK rise is not judged by the logic bench (see above).
