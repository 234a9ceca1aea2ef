# pace-tally benches: what each deck writes for meas/

Each bench is a plain ngspice deck in `benches/`, run by `signoff` in its own
folder ($SIGNOFF_DIR, the deck's working folder). Where a Python `post` from
`meas/` computes the figures, the deck writes plain text files there, and the
post prints `name = number` lines. A file that is missing, empty or not of this
form makes the post exit non-zero: it never prints a figure it did not measure.

| bench | file | columns (whitespace separated, SI units) | post prints |
|---|---|---|---|
| pulse | `pulse.dat` | `wrdata pulse.dat v(shp) idet`: t, v(shp), t, idet (A, positive into DET) | gain_mv_fc, peaking_ns, baseline_v |
| noise | `noise_tran.dat` | as pulse.dat, a 1 fC pulse | |
| noise | `noise_spec.dat` | `wrdata noise_spec.dat onoise_spectrum`: f, output noise (V/rtHz) at the shaper output | enc_e (1 kHz to 1 GHz) |
| trim | `trip_code00.dat`, `trip_code16.dat`, `trip_code31.dat` | one line per probe: INP - VTH (V), decision (0 or 1) | range_mv, step_mv |
| offset | `trip_untrimmed.dat`, `trip_trimmed.dat` | as for trim | untrimmed_mv, trimmed_mv (magnitudes) |
| frames | `frames.dat`, `frames.sched` | `wrdata frames.dat v(dout)`: t, v; schedule: a line `vdd V`, then one line per frame `frame t_start t_end expected` (expected 0 or 1) | errors |
| channel | `channel.dat`, `channel.sched` | wrdata of hit, cal_done, en, trim4..trim0 (t, v pairs); schedule: `vdd V`, `period T`, one `en_rise T` per enable in order, then the frames as above | cal_done_cycles, missed_hits, false_hits, early_hits, code_quiet, code_disturbed (the deck itself prints idd_ua) |

csa_loop, shaper_loop, decision and powerup write no files: their decks print
their figures themselves (pm_deg and ugf_mhz; decision_ns; vref_settle_us and
base_settle_us). The channel deck also prints its own idd_ua, baseline, peak1
and q1_mv.

The trip point is the midpoint between the highest probe that decided 0 and the
lowest that decided 1; probes that contradict each other (a 1 below a 0) are an
error, not a trip point. A frame holds a hit when the sampled output is above
half the supply at any point inside it.

The pulse, noise and loop benches hold the block with its real neighbours:
pt_bias feeds it, the CSA drives the shaper, the shaper drives pt_disc, and the
detector is a current pulse into 1 pF. Digital inputs (CK, CAL, TRIM) come from
kit standard cells driven through a real source impedance with real edges.
