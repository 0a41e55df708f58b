# leodll design review table

The plan was reviewed twice before design work. Each finding below is answered by a bench, a figure and a run,
or by the later work named in its row. "State" says what stands today, from the signoff run named in the
README; a finding marked open is also listed in signoff/pending.

## 1. First review

| id | failing case | severity | fix | answered by | state |
|---|---|---|---|---|---|
| R1 | Trim formula off by two: ε read at twice its value, the loop runs at ε ≈ 0.032 | high | ε = K/(72·ΔN) for the span T/9, K/(56·ΔN) for T/7 | model bench: trim at known ε of 0.05 and 0.1 lands within one count | open: the logic and the model are not built |
| R2 | Trim span outside the band; chord against the local slope | high | tail cell gives tap 9; span 8T/9 to T or T to 8T/7, whichever fits; degenerated steering; count limit | model bench at the top and bottom 10 % of a band; eps rows | open: the logic and the model are not built; tap 9 and the degenerated steering are in the line |
| R3 | Ripple budget counted 8× where the row sees 12× | high | delay sensitivity ≤ 0.3; tails, band gates and V_mid referred to vss | ripple row at 750 MHz and 1 GHz, every corner | open: the ripple bench is not built |
| R4 | A PFD of kit flip-flops is 3 to 5 times too slow | high | custom fast PFD, overlap ≤ 150 ps, reset plus recovery ≤ 300 ps at slow | pfd bench (overlap_ps, blind_ps at slow); pfd_acq row; static_phase row | open: overlap 119 ps (tt) and 88 ps (fast), within 150 ps; blind window 423 ps (tt) and 308 ps (fast), over 300 ps; no figure at slow; pfd_acq +1.62 ns (tt) to +2.54 ns (slow); the loop acquisition from V_min is not run (no loop start) |
| R5 | Lock time leaves out the retry and the slow trim | medium | short probes, approach current, design to 3.5 µs | model bench: lock_time with a forced retry | open: the logic and the model are not built |
| R6 | Band-0 end check flags a reference that band 1 holds | medium | directional end checks | logic bench case; out_of_band row | open: the logic is not built |
| R7 | A stopped reference leaves lock high while the pump rails | high | refdet one-shot; ref_ok clears lock and holds the pump | rxidle bench (ref_ok drop and return); logic bench case | refdet built: ref_ok falls 106 to 171 ns after the clock stops and returns within 5 to 10 ns (rxidle, tt, fast, slow); the logic case is open |
| R8 | The combiner's AND can't be biased with followers on both inputs | high | upper level straight from the tap, lower level through one follower; two swapped gates in parallel | comb_and bench: d_B − d_A | met on the schematic: d_B − d_A at most 0.70 ps (and_skew, slow; 0.32 ps fast) |
| R9 | A lone tap-8 sampler aliases in a binary search | high | thermometer of taps 1 to 9 sampled at tap 0 | samp bench (offset_ps); logic bench and model | open: the thermometer sampler is built, but its net offset is +39 to +85 ps on rising data (samp_offset) |
| R10 | c2c(tap 0) carries more load than c2c(tap 8) | medium | one equal converter a tap; sampler clock behind its own buffer | pfd bench: skew_ps; loop bench: static_phase | met at tt and fast: path skew −0.03 ps (pfd_skew); no figure at slow; static_phase open |

## 2. Second review

| id | failing case | severity | fix | answered by | state |
|---|---|---|---|---|---|
| S1 | Base current of the steering pairs loads vctrl: the calibration ramp stalls and the static phase error grows | high | the steering devices are MOS; vctrl sees gates only | line bench: i_vctrl_na | met on the schematic where the line bench ran: 2.8e-8 nA into vctrl (vctrl_current); the model fit of a vctrl current is open |
| S2 | ctrl has no way out of a failed acquisition, an out-of-band flag or a failed trim | high | timeout from acquire back to reset; search again after oob or a failed trim, keeping the flag until one succeeds | logic bench: frequency changes in every state | open: the logic is not built |
| S3 | An undriven reference lets the CML divider free-run, so the loss of reference is missed | high | rx with an offset above its mismatch, so a 0 V input gives a static output | rxidle bench: div_edges, ref_ok_v | met on the schematic: no divider edge and ref_ok low with a 0 V input, at tt, slow and fast (ref_idle_edges, ref_idle_ok) |
| S4 | The sampler's clock buffer shifts the early/late decision by more than the out-of-band margin | medium | equal buffers in the clock and data paths of the sampler; net offset ≤ 10 ps | samp bench: offset_ps | open: samp_offset +39 to +85 ps (rising) and up to +17 ps (falling) against 10 ps |
| S5 | The full-current approach jumps the whole trim span in one logic clock | high | approach leg of 8·I_cal with its own control (`appr`); lock time recomputed | cp bench: iappr_ua; model bench: lock_time | pump part built: I_appr 36.7 µA = 7.8 × I_cal at tt (cp bench); the logic and the lock time are open |
| S6 | A reference below about 80 MHz restarts the sequencer forever and is never flagged | medium | oob set when ref_ok falls, cleared only by a later successful search | logic bench: 50 MHz and stopped references | open: the logic is not built |
