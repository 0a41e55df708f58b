# leodll design review table

The plan was reviewed twice before design work. Each finding below is answered by a bench, a figure and a run,
or by the later work named in its row. "State" says what stands today; a finding marked open is also listed in
signoff/pending.

## 1. First review

| id | failing case | severity | fix | answered by | state |
|---|---|---|---|---|---|
| R1 | Trim formula off by two: ε read at twice its value, the loop runs at ε ≈ 0.032 | high | ε = K/(72·ΔN) for the span T/9, K/(56·ΔN) for T/7 | model bench: trim at known ε of 0.05 and 0.1 lands within one count | open: the logic and the model are not built |
| R2 | Trim span outside the band; chord against the local slope | high | tail cell gives tap 9; span 8T/9 to T or T to 8T/7, whichever fits; degenerated steering; count limit | model bench at the top and bottom 10 % of a band; eps rows | open: the logic and the model are not built; tap 9 and the degenerated steering are in the line |
| R3 | Ripple budget counted 8× where the row sees 12× | high | delay sensitivity ≤ 0.3; tails, band gates and V_mid referred to vss | ripple row at 750 MHz and 1 GHz, every corner | open: the ripple bench is not built |
| R4 | A PFD of kit flip-flops is 3 to 5 times too slow | high | custom fast PFD, overlap ≤ 150 ps, reset plus recovery ≤ 300 ps at slow | pfd bench (overlap_ps, blind_ps at slow); pfd_acq row; static_phase row | RESULT_R4 |
| R5 | Lock time leaves out the retry and the slow trim | medium | short probes, approach current, design to 3.5 µs | model bench: lock_time with a forced retry | open: the logic and the model are not built |
| R6 | Band-0 end check flags a reference that band 1 holds | medium | directional end checks | logic bench case; out_of_band row | open: the logic is not built |
| R7 | A stopped reference leaves lock high while the pump rails | high | refdet one-shot; ref_ok clears lock and holds the pump | rxidle bench (ref_ok drop and return); logic bench case | RESULT_R7 |
| R8 | The combiner's AND can't be biased with followers on both inputs | high | upper level straight from the tap, lower level through one follower; two swapped gates in parallel | comb_and bench: d_B − d_A | RESULT_R8 |
| R9 | A lone tap-8 sampler aliases in a binary search | high | thermometer of taps 1 to 9 sampled at tap 0 | samp bench (offset_ps); logic bench and model | RESULT_R9 |
| R10 | c2c(tap 0) carries more load than c2c(tap 8) | medium | one equal converter a tap; sampler clock behind its own buffer | pfd bench: skew_ps; loop bench: static_phase | RESULT_R10 |

## 2. Second review

| id | failing case | severity | fix | answered by | state |
|---|---|---|---|---|---|
| S1 | Base current of the steering pairs loads vctrl: the calibration ramp stalls and the static phase error grows | high | the steering devices are MOS; vctrl sees gates only | line bench: i_vctrl_na | RESULT_S1 |
| S2 | ctrl has no way out of a failed acquisition, an out-of-band flag or a failed trim | high | timeout from acquire back to reset; search again after oob or a failed trim, keeping the flag until one succeeds | logic bench: frequency changes in every state | open: the logic is not built |
| S3 | An undriven reference lets the CML divider free-run, so the loss of reference is missed | high | rx with an offset above its mismatch, so a 0 V input gives a static output | rxidle bench: div_edges, ref_ok_v | RESULT_S3 |
| S4 | The sampler's clock buffer shifts the early/late decision by more than the out-of-band margin | medium | equal buffers in the clock and data paths of the sampler; net offset ≤ 10 ps | samp bench: offset_ps | RESULT_S4 |
| S5 | The full-current approach jumps the whole trim span in one logic clock | high | approach leg of 8·I_cal with its own control (`appr`); lock time recomputed | cp bench: iappr_ua; model bench: lock_time | RESULT_S5 |
| S6 | A reference below about 80 MHz restarts the sequencer forever and is never flagged | medium | oob set when ref_ok falls, cleared only by a later successful search | logic bench: 50 MHz and stopped references | open: the logic is not built |
