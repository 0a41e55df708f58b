=========================
leodll design review table
=========================

The plan was reviewed before design work, once more on cases raised after that, and again after the first
transistor build. Each finding below gives its failing case, its severity, the fix (or the reason for none) and
the test or run that covers it. "State" is what stands in this release, from the runs named there; a finding
that is open is also listed in signoff/pending.

1. First review (R1 to R10)
===========================

The first review worked concrete cases through the plan in ordinary operation, at limits and mode changes, and
against the budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - The trim formula was off by two: a true ε of 0.063 gives ΔN = 18, the formula read 0.127, the table
       halved I_CP and the loop ran at ε ≈ 0.032.
     - high
     - ε = K/(72·ΔN) for the span T/9, K/(56·ΔN) for the span T/7.
     - model bench: trim at known ε of 0.05 and 0.1 within one count
     - met: in the logic bench around the first-cut model the trim at known ε of 0.05 and 0.1 ends within one count (ΔN 40 and 20 against 40.1 and 20.1); the model fitted at each corner trims every reference of 750 MHz to 1 GHz to ε of 0.0611 to 0.0660 at tt, 0.0607 to 0.0651 at slow and 0.0580 to 0.0667 at fast (eps_low, eps_high, model bench, clean-clone CI of 732ddd0). The transistor loop's own gain is higher (loop_eps, open), through the detector's charge gain, the line's memory and the kick at arm
   * - R2
     - A reference of 1.20 ns in a band of 1.00 to 1.30 ns waits for tap 7 at 8T/7 = 1.37 ns, which the band
       never reaches, so the trim never ends; where it ends, a tanh steering curve makes the chord twice the
       local slope.
     - high
     - The tail cell gives tap 9; the span is 8T/9 to T or T to 8T/7, whichever fits; degenerated steering
       keeps K_d nearly flat; a count limit flags failure.
     - model bench at the top and bottom 10 % of a band; eps rows
     - met: tap 9 and the degenerated steering are in the line; in the logic bench around the first-cut model the trim at the top and bottom 10 % of bands 3 and 6 ends within one count on the span that fits; the eps rows are met at three corners in the model bench (by hand), as in R1
   * - R3
     - The ripple budget counted 8δ where the row sees 12δ: at 750 MHz with a sensitivity of 0.6 the row
       reads 9.6 ps against 6 ps.
     - high
     - δ_pk ≤ 0.4 ps, so a delay sensitivity ≤ 0.3; tails, band gates and V_cm referred to vss.
     - ripple row at 750 MHz and 1 GHz, every corner
     - met: 0.18 to 3.54 ps at every corner, 750 MHz and 1 GHz (ripple bench over 0.2 to 0.8 of the ripple period, `signoff sim signoff/leodll.toml ripple --corner C`); the bench is in CI
   * - R4
     - A PFD of kit flip-flops has 0.55 ns of reset overlap (11 ps of static phase error at 2 % mismatch), and
       at 1 GHz slow its blind window swallows fb edges from V_min.
     - high
     - Custom fast PFD: overlap ≤ 150 ps, reset plus recovery ≤ 300 ps at slow.
     - pfd bench (pfd_overlap, pfd_blind, pfd_acq); loop bench (static_phase)
     - met on the schematic: each detector cell clears b from its own reset pmos, so reset plus recovery is 201.3, 273.8 and 144.6 ps and the overlap 106.7, 146.6 and 79.0 ps at tt, slow and fast (pfd bench, pfd_blind and pfd_overlap); pfd_acq +1.70 to +1.76 ns; static_phase as in the loop rows
   * - R5
     - At 750 MHz one end-check retry takes the lock time to 5.1 µs.
     - medium
     - Probes of ≤ 12 clk_div cycles, an approach leg, a lock count of 32; design to 3.5 µs.
     - model bench: lock_time with a forced retry
     - met by hand: the model fitted at each corner, around rtl/ctrl.sv, locks from reset in at most 3.70 µs at tt, 3.83 µs at slow and 3.18 µs at fast over nine references, with one forced trim failure on the slowest path (lock_time, model bench, clean-clone CI of 732ddd0)
   * - R6
     - D₀(V_max) < T < D₁(V_mid): the search ends at band 0, the V_max check fails and oob is flagged for a
       reference that band 1 holds.
     - medium
     - Directional end checks; oob only past band 0 or 7 or on a reversal.
     - logic bench case; out_of_band row
     - met: in the logic bench a band-0 reference just above D₀(V_max) locks in band 1, unflagged; the model bench flags no reference wrongly at 2 % and 5 % inside and outside each edge of the band union, with the model's 3 ps sampler offset (out_of_band, 0 errors at three corners, by hand)
   * - R7
     - A reference that stops for 1 µs leaves lock high while the pump runs to a rail.
     - high
     - refdet, a one-shot on clk_div with its own RC time base; ref_ok low clears lock and holds the pump.
     - rxidle bench (ref_ok drop and return); logic bench case
     - refdet built: ref_ok falls 108.5 to 167.9 ns after the clock stops and returns within 4.3 to 5.3 ns at tt, slow and fast (ref_loss_low, ref_loss_high, ref_return, rxidle bench); in the logic bench around the first-cut model a reference stop clears lock, holds the pump and sets oob within 150 ns, and the loop relocks when it returns
   * - R8
     - The combiner's AND can't be biased at 2.5 V with followers on both inputs.
     - high
     - Upper level straight from the tap, lower level through one follower; two stacked gates with swapped
       inputs in parallel.
     - comb_and bench: and_skew (d_B − d_A ≤ 2 ps)
     - met on the schematic: d_B − d_A at most 0.55 ps at tt, 1.32 ps at slow and 0.31 ps at fast (and_skew, comb_and, driven through the real receiver and line)
   * - R9
     - A lone tap-8 sampler aliases in a binary band search when the union of the bands spans 2.3:1.
     - high
     - Thermometer of taps 1 to 9 sampled at tap 0: late exactly when a 1 is followed by a 0.
     - samp bench (samp_offset); logic bench and model
     - met: net offset +2.7 to +3.2 ps for rising and falling data at tt, slow and fast (samp_offset, samp_offset_fall); the logic bench decides every band's V_mid delay from 0.5 T to 2 T right, and the model bench's band search runs on the thermometer at every reference (lock_time, out_of_band, by hand)
   * - R10
     - c2c(tap 0) drove the PFD and the sampler clocks, so it carried more load than c2c(tap 8).
     - medium
     - Every tap drives one equal input buffer; the PFD's converters see equal drivers and loads.
     - pfd bench: pfd_skew, pfd_skew_mismatch; loop bench: static_phase
     - systematic skew 0.09, 0.12 and 0.03 ps (pfd_skew, tt, slow, fast, after the resize); with mismatch −22.3 to +22.8 ps at 3σ at tt, over ±3 ps (pfd_skew_mismatch in signoff/pending: the converter's comparator)

2. Cases raised on the plan (S1 to S6)
======================================

These cases were found by reading the plan and the specification, and each was then run on the shortest bench
that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - S1
     - The base current of ten npn steering pairs on the control (5 µA) stalls the 2 to 6 µA calibration ramp
       and costs 22 ps of static phase error.
     - high
     - MOS steering pairs on gates lifted by followers: the control sees gates only.
     - line bench: vc_current
     - met: 5.6e−8 nA from vcp and vcn at vc = ±0.4 V at every corner, −40 and 125 °C (vc_current, line bench); the model fit of a control current is open
   * - S2
     - ctrl has no way out of a failed acquisition, an out-of-band flag or a failed trim.
     - high
     - Timeout from acquire back to reset; search again after oob or a failed trim, keeping the flag until a
       search succeeds.
     - logic bench: frequency steps in every state
     - open: rtl/ctrl.sv has the acquire timeout (64 cycles), the trim count limits and the repeated search; the logic bench around the first-cut tt model passes the frequency steps in every state (logic_bench, 361 of 361 checks) since the end checks centre T in the band (a 1 GHz to 900 MHz step had left the line at its rail inside the window); a step past the band's end by less than the window still holds lock at the rail, because no vc window comparator is built (logic_ctrl in signoff/pending); not yet run with the fitted model
   * - S3
     - With the far die off the CML divider free-runs, so the loss of the reference is missed.
     - high
     - rx has a built-in offset of VT·ln 3, about 8σ of its mismatch, so a 0 V input gives a static output.
     - rxidle bench: ref_idle_edges, ref_idle_ok
     - met on the schematic: no divider edge and ref_ok under 8e-7 V with a 0 V input at tt, slow and fast (ref_idle_edges, ref_idle_ok, rxidle bench); each divider latch starts resolved at its DC point (div_dc_state, at least 293 mV at every corner), and the rxidle deck starts the converter's bridge node at its tt value, so its slow DC point is found
   * - S4
     - The sampler's clock buffer shifts the early/late decision by tens of ps, more than the out-of-band
       margin.
     - medium
     - Equal stages in the clock and data paths; net offset ≤ 10 ps at every corner; the model fits it.
     - samp bench: samp_offset, samp_offset_fall
     - met on the schematic: +2.7 to +3.2 ps at every corner (samp_offset, samp_offset_fall); the model's offset fit is open
   * - S5
     - A full-current approach jumps the whole trim span in one logic clock.
     - high
     - Approach leg of 8·I_cal on its own control (`appr`); the lock time recomputed with it.
     - cp bench; model bench: lock_time
     - met: I_appr 7.9 × I_cal at tt, slow and fast (cp bench, appr_ratio); rtl/ctrl.sv approaches on `appr`, and the model bench's lock from reset, with one forced trim failure on the slowest path, is at most 3.70 µs at tt, 3.83 µs at slow and 3.18 µs at fast (lock_time, model fitted at each corner, clean-clone CI of 732ddd0)
   * - S6
     - A 50 MHz reference restarts the sequencer forever and is never flagged.
     - medium
     - oob set when ref_ok falls, cleared only by a later successful search.
     - logic bench: 50 MHz and stopped references
     - met in the logic bench around the first-cut model (50 MHz and stopped references, oob kept until a later search succeeds); not yet shown with the fitted model

3. First transistor build (T1 to T7) and the revised plan (U1 to U5)
====================================================================

T1 to T7 come from the first transistor build and one diagnosis run of its loop; U1 to U5 from a review of the
plan that was revised after it.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - T1
     - The whole loop has no start: its DC operating point gives nan with the PFD or refdet, and the bias
       block needs about 2 µs to come up from zero.
     - high
     - A DC-defined state for every dynamic or bistable node; the bias block starts by itself from a supply
       ramp; the loop starts from its own DC operating point; no internal .ic.
     - bias bench (start from a ramp, every corner); loop bench: first_lock
     - bias block: DC point by gmin stepping at 9 corner and temperature points, start from an all-zero ramp in 1.5 to 2.6 µs (bias_start); PFD reset state (pfd_dc_state), refdet (ref_dc_state), divider latches (div_dc_state) and sampler latches DC-defined; the combiner's cascode bases through 375 Ω, after which the whole loop's DC point converges by dynamic gmin stepping; the loop bench tries its solver settings in turn, with the bias block's own DC point as .nodeset. The loop now starts, locks and settles at tt: first_lock 3.21 ps, power 84.4 mW (loop bench, tt, 1 GHz, start 120 ps short)
   * - T2
     - A single-ended pump with a 0.3 ns stretch leaves 3.4 to 13.5 % net charge, 15 to 60 ps of static phase
       error.
     - high
     - Differential control; UP and DN two equal nmos sinks driven alike, no stretch; pmos sources under a
       common-mode loop.
     - cp bench: pump_match, pump_qmatch; loop bench: static_phase
     - pump rebuilt differential: pump_match 0.02 to 0.03 %, pump_qmatch 0.27 to 0.60 % and pump_leak 0.006 to 0.09 µA (tt, slow, fast, cp bench); static_phase as in the loop rows
   * - T3
     - The CMOS sampler's setup time biases every decision by +39 to +85 ps.
     - high
     - CML latches on the CML taps behind equal input stages.
     - samp bench: samp_offset, samp_offset_fall
     - met on the schematic: +2.7 to +3.2 ps (samp_offset, samp_offset_fall, every corner)
   * - T4
     - The loop run's cost and settling were unknown: a 150 ns run took 30 minutes and ended in a dead line.
     - medium
     - Start near lock from the bench's own open runs with a known error, the settled test of U4, the cost
       printed.
     - loop bench: spe_ps, eps, both window means, cpu_s_per_ns
     - the loop bench picks its band and trim by its own open runs, starts 30 ps short, fits ε and prints both window means and its cost: 5.4 to 5.8 s of CPU a simulated ns at tt, 15 to 16 minutes for 166 cycles at 1 GHz (loop bench, tt, 1 GHz, this release); at slow, 1 GHz the start run has found no DC point since this release's pump and detector changes
   * - T5
     - The line bench's own npn driver stopped every transient at fast, 125 °C, so the range rows had no
       figure there.
     - medium
     - Every block bench drives through the real rx from a 50 Ω source per side.
     - line bench at fast, 125 °C
     - met: the line bench gives its figures at every corner at −40 and 125 °C through the real receiver (range_low, range_high, band_overlap)
   * - T6
     - A c2c delay of 321 to 428 ps: a 1 % mismatch of the two phase converters alone is 3 to 4 ps.
     - medium
     - c2c delay ≤ 150 ps; path skew with mismatch 3σ ≤ 3 ps.
     - pfd bench: c2c_delay, pfd_skew_mismatch
     - c2c delay 106, 137 and 83 ps after the converter's resize (c2c_delay, tt, slow, fast); path skew with mismatch open (pfd_skew_mismatch)
   * - T7
     - Released from V_mid with tap 8 late, the first comparison pairs tap 8 with a tap 0 edge 0.94 ns later,
       and the loop slips cycles for 50 ns.
     - high
     - Every release has tap 8 early: from V_min, or from the vc of lock with the line short by a known
       error.
     - loop bench: start_error_ps printed (negative: tap 8 early)
     - met at tt: the PFD's dn cell has a foot opened by the first up, so a tap 0 edge 30 ps after tap 8 is taken with dn 144 ps after up (PFD and pump alone at tt) instead of a period late; the loop bench starts 30 ps short and settles (spe_ps 0.425 ps at tt, 1 GHz). Attempts 4 to 7 of section 3 of "leodll design failures" give the runs
   * - U1
     - A slow common-mode loop can't hold a control that only sinks: an acquisition from V_min takes vcn below
       the sinks' headroom.
     - high
     - Fast proportional common-mode loop, ±30 mV through acquisition, approach, cal ramp and presets.
     - cp bench: pump_cm
     - met with little margin: 26.8, 27.4 and 28.6 mV (pump_cm, tt, slow, fast), sources with no standing sinks, about 2.2 mS a side at tt
   * - U2
     - Powering the sampler down moves the tap loads, and so the line, by about 50 ps after lock.
     - high
     - Input buffers always biased; samp_en powers down latches, drivers and converters only.
     - sampler load bench: samp_load (|ΔD_line| ≤ 1 ps)
     - met: the line moves −0.07, −0.02 and −0.11 ps with samp_en (samp_load, sampload at tt, slow, fast)
   * - U3
     - One tap-0 buffer clocking nine latches lags the data buffers by about 70 ps.
     - medium
     - Two equal stages on every path; a dummy on each data driver equal to the clock fan-out.
     - samp bench: samp_offset, samp_offset_fall
     - met: clock and data paths are two equal stages; offsets +2.7 to +3.2 ps (samp bench)
   * - U4
     - A fitted asymptote can pass a drifting run: a true 9 ps prints 4.3 ps.
     - medium
     - hold steers the sinks to the dump node; settled only when the last two 32-cycle means agree within
       0.25 ps; run length from its own ε.
     - loop bench: window1_ps, window2_ps; the run fails when they differ by more
     - the loop bench fails a run whose last two 32-cycle means differ by more than 0.25 ps. It failed the 25 and 30 ps starts at tt. The slow mode behind that was a dead zone of about ±4 ps in the PFD and pump (runt PFD outputs). With full-swing outputs the run at tt, 1 GHz settles to 0.003 ps between windows
   * - U5
     - The budget left out the pmos source pair: 1.3 % mismatch of 100 µm² sources gives 1.9 ps.
     - medium
     - Large cascoded sources, m·t_ov ≤ 1 ps.
     - cp bench with mismatch samples
     - open: with 20 mismatch samples at tt the source pair matches within −2.30 to +1.81 % at 3σ (cpmatch bench), against ±1 %; the kit's 3 nm length sigma alone gives 1.27 % on 20/1 µm devices (pump_source_match_mismatch in signoff/pending)

4. Corners build (V1 to V18)
============================

V1 to V12 come from a review of the corners build, which reran its benches and ran cases on the fitted model
around the real logic; V13 to V17 from one reviewer of the plan revised after it. Findings marked open are
also listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - V1
     - Offsets become time at the slow tap edges: duty 38.1 to 57.4 % and period spread 31.5 ps with mismatch
       at slow, 1 GHz, −8 ps (mean and 3σ of 20 samples).
     - high
     - Unit-instance arrays on every device that sees a slow edge, faster tap edges, the AND re-balanced.
     - comb bench: duty_mismatch, period_spread_mismatch at every corner, in CI
     - open after three recorded attempts (unit splits of the cell and AND, the buffer split with bleeds, the
       sampler's buffers as tap buffers): 38.08 to 59.15 % and 38.93 ps at slow (comb bench, every corner,
       `signoff sim benches/sweeps.toml comb --corner slow -j 4` on 50301ff); both rows in signoff/pending
   * - V2
     - The loop's DC start had more than one solution, and the first solver setting failed at most points.
     - high
     - A reset on every div8 latch from the IP's rst_n; every run starts from the start state (pump held, a
       preset on, arm low, divider in reset) with no .ic; KLU without shunts as the first setting.
     - start bench (start_dc) at every corner, both references and each preset; loop bench (loop_dc_tries)
     - in part: the start state has one solution (every setting that converges finds the same point, and a
       vdd sweep from it retraces one branch), but the first solver setting, KLU from an all-zero guess, stalls
       at 2 of the 7 start points at slow (start bench, `signoff sim signoff/leodll.toml start --corner slow`),
       on nodes with almost no conductance at that guess, most of them internal nodes of the kit's models;
       more than three recorded attempts (pivot tolerances, shunts, .nodeset, the default solver's point
       handed over) missed, so start_dc stays listed with its best figure ("leodll design failures",
       section 19)
   * - V3
     - The ε rows were judged on a model without the detector's charge gain or the kick at arm, and the loop
       bench's fit took the kick in.
     - high
     - One fit for the model and step benches; the loop's ε fitted from the first comparison near lock; the
       bench trims by the logic's chord.
     - model and step benches; loop_eps
     - met: the model and step benches share one fit with the detector's charge gain, offset and kick, and the
       logic aims I_CP·K_d/C_f at 0.058 so that the model's loop gain sits near 0.063; the step bench is in CI
       (model_agreement 3.14, 5.67 and 2.95 % at tt, slow and fast); the loop bench fits from the first
       comparison within 30 ps of lock and trims by the logic's chord, and loop_eps is 0.0861 to 0.0979 at the
       six points (clean-clone CI of be06412)
   * - V4
     - The jitter estimate counted the lead cell twice, dropped the converter jitter, drew the bias noise per
       cell and took every source from one operating point.
     - medium
     - Each mended; supply noise stated as left out.
     - model bench: jitter
     - mended in the model bench: sources heard at each reference end's lock point, the lead cell once, the
       converters in the detector's error, the bias noise shared along the line; the datasheet says that supply
       noise is left out; figures in the README's results
   * - V5
     - The out-of-band row graded the model against its own curves and a nominal sampler offset.
     - medium
     - Truth from the transistor tuning curves at the corner and the sampler's measured offset.
     - model bench: out_of_band
     - mended: the truth is the line's circuit at −40 °C, the corner's temperature and 125 °C with the comb
       bench's tap loads (the fit's line deck now has the same loads) and the samp bench's offset, and the
       model's sampler now takes that measured offset with the samp bench's sign (a lead of 2.91 ps at slow,
       where it had sampled 3 ps after the edge). One reference at slow (478.55 MHz), inside the model's union
       and 0.1 % outside the transistor union, still locks unflagged (oob_errors_transistor 1; model bench,
       `signoff sim signoff/leodll.toml model --corner slow`), the vc monitor's case (V7), so review_V5 stays
       listed
   * - V6
     - Register writes bypass the sequence; a forced trim of code 0 gives ε = 0.031 with lock flagged.
     - high
     - An override mode whose writes act through a restart; forced paths keep their checks.
     - logic bench cases forced_b7_1000MHz, forced_b0_750MHz, forced_trim0, forced_trim12, acq_timeout
     - mended: writes to the force registers restart the sequence and take effect in its reset state; a forced
       band keeps its end checks and stops with oob set where they fail; a forced trim still runs the count and
       flags a code that puts ε outside 0.04 to 0.1 (ε 0.0311 flagged at code 0); an acquisition timeout sets a
       flag; the model checks ε and vc at every cycle in the window (logic bench, `bash tb/run_logic.sh bench`,
       398 checks passed)
   * - V7
     - Nothing senses the control: after a 10 % step in lock the loop sits near the band's end; a stopped
       reference rails vc.
     - high
     - vcmon and a re-search; the pump held on the first missing reference edge.
     - vcmon bench; logic bench cases drift_up_band_step, drift_down_band_step, ref_gap_short, ref_gap_long
     - in part: vcmon is built (trips at 293 to 309 mV with 31 to 37 mV of hysteresis and no measurable filter
       current, vcmon bench at tt, slow and fast), and the logic steps one band on it and holds the pump on a
       missing reference edge around the model; vcmon is not yet in the transistor top level (review_V7)
   * - V8
     - oob drops for about 6 ns after the reference first arrives.
     - low
     - Reset value 1.
     - logic bench case oob_from_reset
     - mended: ref_lost_q resets to 1, so oob stays high until a band is found (logic bench)
   * - V9
     - The approach overshoots the line's clamp.
     - medium
     - Slow the ramp near its end or stop it early by its latency.
     - logic bench case approach_top_565MHz (C_f 4 pF, about 0.13 V a clk_div cycle)
     - in part: the approach ends on vc_hi, which also cuts appr at once (logic bench); at C_f 2.8 pF an
       excursion to 0.453 V remains, from the end of the calibration count on I_cal (review_V9)
   * - V10
     - Converter and PFD path mismatch: σ 7.7 ps at tt.
     - high
     - The phase comparison moves to the HBT domain after the specification stands.
     - c2c bench with mismatch (pfd_skew_mismatch)
     - open: pfd_skew_mismatch in signoff/pending
   * - V11
     - The comb, ripple and step benches sat outside CI.
     - high
     - Every row's bench in CI, made cheaper instead.
     - `.ci/run` on a clean clone
     - mended: the step, comb and ripple benches are in signoff/leodll.toml; the comb bench costs 16 to 20 s a
       run with the sampler's input buffers as its tap loads and a start table that needs no correction, and
       the ripple bench 182 to 253 s a run over 0.2 to 0.8 of the ripple period ("leodll design failures",
       section 22)
   * - V12
     - static_phase at slow, 1 GHz, met once, was listed again when its start lost its DC point.
     - high
     - A row once met fails CI when missed; V2 mends the cause.
     - loop bench at slow, 1 GHz
     - met: 0.062 ps at slow, 1 GHz, and 0.027 to 0.245 ps at the six points (loop bench, clean-clone CI of
       be06412); static_phase is no longer listed
   * - V13
     - A re-search that can only return the same band loops forever.
     - medium
     - Step one band toward the flag only where that band exists; compare vcp − vcn differentially.
     - logic bench cases drift_down_band0_refused, drift_up_then_back; vcmon bench
     - mended in the logic: a step at band 0 or 7, under override or straight back into the band just left is
       refused, lock is kept and a status bit set; vcmon compares vcp − vcn differentially (common-mode shift
       under 0.2 mV at ±30 mV, vcmon bench)
   * - V14
     - No pump hold for a short reference stop.
     - high
     - A fast missing-edge detector holds the pump and clears lock.
     - refdet bench; logic bench cases ref_gap_short, ref_gap_long
     - in part: ctrl holds the pump and clears lock on ref_gap at once, around the model's 2.6 ns gap detector
       (logic bench); the transistor detector is built with a time-out of 2.20 to 3.01 ns and no false pulse
       (refgap bench, three corners) but is not yet in the top level (review_V14)
   * - V15
     - A per-stage budget of 1.2 ps misses the duty row.
     - high
     - The budget is the whole edge's: about 0.5 to 0.65 ps a stage.
     - comb bench in CI
     - open, with V1: the comb bench now judges the whole edge in CI at every corner
   * - V16
     - Power-up does not wait for the bias.
     - medium
     - bias_ok gates the internal reset of div8 and ctrl.
     - biasok bench; logic_reset; logic bench case bias_late
     - in part: ctrl's internal reset is rst_n AND bias_ok, and the reset test holds clk_div still in reset
       (logic_reset, logic bench); the bias_ok comparator is built and rises 0.135 to 0.38 µs after the bias
       settles (biasok bench, three corners), but it is not yet in the top level or on div8's reset
       (review_V16)
   * - V17
     - CI can't hold every row within 90 minutes on the plan's run costs.
     - high
     - A budget of 600 CPU minutes.
     - `.ci/run` time in the README
     - open: the clean-clone run of d977d87 took 49 minutes on 8 cores of an AMD EPYC host (37 of benches,
       11 of faults), against 67 for 312e4e7 there, since the benches start a second deck only while a core
       is free, and 59 for 171d7db (docs only); on the 2.0 GHz Xeon of the earlier runs (131 minutes for c4f220b)
       these would take about 95 and 114, over 90, because the comb, line, model and mismatch benches are unchanged in cost (review_V17 in signoff/pending)
   * - V18
     - The datasheet's static phase error omitted the converter and PFD path skew, which moves tap 8 on a die.
     - medium
     - Its figures and matching sections name that skew.
     - c2c bench: pfd_skew_mismatch
     - mended in the datasheet; the skew stays listed
