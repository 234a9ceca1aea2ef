# pace-tally testbenches

## 1. Files and figures

Each testbench is a plain ngspice deck in `benches/`, run by `signoff` in its
own folder ($SIGNOFF_DIR). Where a Python `post` from `meas/` computes the
figures, the deck writes plain text files there and the post prints
`name = number` lines. A file that is missing, empty or not of the form below
makes the post exit non-zero, so it never prints a figure it did not measure.
The table lists the files of each such testbench.

| bench | file | columns (whitespace separated, SI units) | post prints |
|---|---|---|---|
| pulse | `pulse.dat` | `wrdata pulse.dat v(shp) idet`: t, v(shp), t, idet (A, positive into DET) | gain_mv_fc, peaking_ns, baseline_v |
| noise | `noise_tran.dat` | as pulse.dat, a 1 fC pulse | |
| noise | `noise_spec.dat` | `wrdata noise_spec.dat onoise_spectrum`: f, output noise (V/rtHz) at the shaper output | enc_e (1 kHz to 1 GHz) |
| noise | `noise_parts.txt` | `print all` of the integrated noise plot: `onoise_total` and `onoise_total_<device>[_<source>] = V`, read by scripts/noise_parts.py for the datasheet | |
| trim | `trip_codeNN.dat` for codes 0, 14 to 18 and 31 | one line per probe: INP - VTH (V), decision (0 or 1) | range_mv, step_mv, step_14_mv to step_17_mv, dnl_step |
| trim_curve | `trip_codeNN.dat` for every code | as for trim | range_mv, step_mv, dnl_step, inl_step |
| offset | `trip_untrimmed.dat`, `trip_trimmed.dat` | as for trim | untrimmed_mv, trimmed_mv (magnitudes) |
| threshold | `trip_vthNNN.dat` for VTH 20 to 300 mV above VREF, `vref.dat` | trip files as for trim; `vref.dat`: VREF, VDD (V) | vref_v, trip_NNN_mv, drift_NNN_mv, drift_worst_mv |
| frames | `frames.dat`, `frames.sched` | `wrdata frames.dat v(dout)`: t, v; schedule: a line `vdd V`, then one line per frame `frame t_start t_end expected` (expected 0 or 1) | errors |
| channel | `channel.dat`, `channel.sched` | wrdata of hit, cal_done, en, trim4..trim0 (t, v pairs); schedule: `vdd V`, `period T`, `disturbed K` (the enable whose calibration takes the 10 fC pulse), one `en_rise T` per enable in order, then the frames as above | cal_done_cycles, missed_hits, false_hits, early_hits, settle_hits, code_quiet, code_disturbed, code_error (the deck itself prints idd_ua) |
| spread | `spread.dat`, `spread.lvl` | probes as for trim, VTH - centre (V) and the decision; `spread.lvl`: one line `mode M centre C shp S vcal V vref R vbl B code N` (mV but mode and code) | mode 1: residual_mv, base1_mv, vcal1_mv, code1; mode 0: trip0_mv, resid0_mv, vref0_mv, shp_vcal0_mv, code0 |

The loop benches (csa_loop, shaper_loop, vcal_loop, vgf_loop), decision,
memory, powerup and vbl write no files. Their decks print pm_deg and ugf_mhz,
decision_ns, memory_mv with kick_vth_mv, kick_inp_mv, kick_vth_peak_mv and
kick_vth_fc, vref_settle_us and base_settle_us, and vcal_err_mv, vref_err_mv
and base_err_mv (the worst distance of VCAL, VREF and the resting shaper
output from VBL in mode 1, over VBL 0.42, 0.45 and 0.48 V) themselves. shaper_loop also prints t_tau,
the loop gain at 1/(2 pi tau). The channel deck also prints its own idd_ua,
baseline, peak1 and q1_mv. The command bench rules (pace_tally.toml, at no corner) runs
`layout/rules.py` on the drawn GDS and prints lu_b_violations and
wide_metal_violations.

The command benches of the model and the controller are listed below. The
model benches simulate their transistor decks through the header and netlist
that signoff gives them, in their own folder.

| bench | command | prints |
|---|---|---|
| model | `model/run_model.py`: pulse at 1 fC (the fit) and 3 fC, trim curve of all 32 codes and noise on transistors, then the model in Icarus | peak_error_pct, the model's gain_mv_fc, peaking_ns, step_mv, range_mv, dnl_step, enc_e, and the transistor figures it used |
| linearity | `model/run_model.py linearity`: peaks from 0.25 to 10 fC on transistors and in the model (make model-linearity) | the peak of each charge |
| decision_curve | `scripts/decision_curve.py`: benches/decision.sp at 0.5 to 20 mV overdrive (make datasheet) | decision_ns_odN, wrong_odN |
| logic | `tb/run_logic.sh`: tb/tb_logic.sv around the model and pt_ctrl, and tb/tb_reset.sv, in Icarus | failures, unknown_outputs |
| flow | `flow/run_flow.sh`: pt_ctrl through the OpenROAD flow, then OpenSTA at the slow and fast libraries with a 5 % derate | setup_slack_ns, hold_slack_ns, violations, area_um2, cells |

## 2. Methods

The trip point is the midpoint between the highest probe that decided 0 and
the lowest that decided 1. Probes that contradict each other (a 1 below a 0)
are an error, not a trip point. trim, trim_curve and offset run one transient
each and probe by bisection, reading DOUT 8 ns after a CK rise. trim and offset
give a probe three clock cycles and a trim code four more to settle;
trim_curve, the longest of them, gives a probe one cycle and a code two. Each
trim code's bracket is set from the trip point of the code searched before
it, so a step outside 0.5 to 6 mV fails the search rather than giving a
figure.

The memory bench uses the decision bench's sources. Each probe is two cycles
at the trip point plus 20 mV (or minus 20 mV), then the probe level, decided at
the third CK rise; memory_mv is the trip point after +20 mV minus the one after
-20 mV, so a discriminator that favours its last decision prints a negative
figure. A second run alternates -20 and +20 mV for eight cycles at the trip
point, so every decision flips DOUT, and reads VTH and INP against their
sources 0.3 ns before each CK rise: the largest magnitudes are kick_vth_mv and
kick_inp_mv. kick_vth_fc is the largest charge that one decision puts on VTH
in the 2.3 ns after its CK rise (into the 1 pF and out through the 10 kOhm).
The INP step itself moves VTH, through the pair's common source and the
VTH-side gate, so both residues include the input's own coupling and not only
the latch's kick.

The decision bench sets each input half a cycle before the CK rise that
decides it, and each 1 mV level follows a 20 mV level of the opposite sign, so
DOUT must switch at every timed decision. It prints no figure if a decision is
wrong, is not held through the reset half-cycle, or its edge falls outside its
half-cycle. The figure is the worst of the four 1 mV decisions.

The loop benches open the loop at one point and inject a series voltage and a
shunt current there (Middlebrook's double injection), with every real load of
the loop in place. vcal_loop holds CAL high, so the closed calibration switches
load VCAL with both preamplifier inputs.

The noise bench gives an estimate: ngspice has no periodic noise analysis, so
the latch is held in reset (CK low) during `.noise`. KLU breaks `.noise`, so
the default solver is kept there.

The channel bench runs the whole channel with its controller in d_cosim, in
mode 0 (the locked rows) and, through its parameter `mode`, in mode 1 (the
matrix_* rows). VBL is 0.45 V through 10 kOhm in both. The sequence is given
in the table below.

| time | mode 0 | mode 1 |
|---|---|---|
| 1.0 us | 1 fC pulse with EN low; the baseline and the 1 fC peak are measured | as mode 0 |
| 2.4 us | VTH set to the 1 fC peak | VTH set to VBL plus the 1 fC step (peak - baseline) |
| 2.6 us | 10 fC pulse with EN low, no hit allowed | as mode 0 |
| 4.0 us | EN rises, quiet calibration (code_quiet) | EN rises, with a 10 fC pulse at 4.1 us that peaks during the MSB comparisons (code_disturbed) |
| 5.5 us | EN falls; at 6.0 us it rises again, with a 10 fC pulse at 6.1 us that peaks during the MSB comparisons (code_disturbed) | EN falls; at 6.0 us it rises again, quiet calibration (code_quiet) |
| settle pulse | 10 fC at 6.6 us, about 400 ns before the second CAL_DONE | 10 fC at 6.92 us, after the last vote (CAL falls near 6.89 us) and before CAL_DONE |
| frames | eight 1 us frames from 8.5 us: 2 fC, 2 fC, 0, 0, 2 fC, 0, 2 fC, 0 | the same from 8.82 us |

code_error is code_disturbed - code_quiet. The deck prints idd_ua, the mean
supply current over frames 2 and 3 (empty) with the clock running.

The spread bench holds the whole channel with a quiet detector, VTH and VBL
each through 10 kOhm and 1 pF, and one mode a run (parameter `mode`; the mode-0
rows run it with `at = {mode = 0}` on the same seeds). It starts from the
operating point, sets VTH on the centre of the search (VBL in mode 1, the
resting shaper output in mode 0), raises EN at 43 ns and runs to the clock
rise after CAL_DONE, reading the code. It then finds the flip point of VTH by
seven probes of two clock cycles over +-6.4 mV (0.1 mV) around the centre,
reading DOUT after the second decision of each probe. The time step is held
to 0.5 ns, as in the offset bench (notes/failures.md).

A frame holds a hit when the sampled output is above half the supply at any
point inside it. The pulse, noise and loop benches hold each block with its
real neighbours: pt_bias feeds it, the CSA drives the shaper, the shaper drives
pt_disc, and the detector is a current pulse into 1 pF. Digital inputs (CK,
CAL, TRIM) come from kit standard cells driven through a real source impedance
with real edges.
