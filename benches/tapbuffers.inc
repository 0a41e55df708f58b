* ---------------------------------------------------------------------------
* tapbuffers.inc : sampler input buffers alone on every tap
* ---------------------------------------------------------------------------
* The comb bench loads the taps with the sampler's input buffers
* only. What sits behind a buffer (converter stand-ins, phase path converters,
* off drivers) reaches the tap only through the buffer pair's base-collector
* capacitance, so it is left out for the run's cost. Against taploads.inc the
* comb bench (tt, 1 GHz, -8 and +8 ps, no mismatch) printed tap steps at most
* 0.10 ps apart, nearly all of it the loop holding the line up to 0.11 ps
* differently, and 0.01 ps apart once both are taken to the same line delay.
* The line bench keeps the full load (taploads.inc).

.include ../circuits/samp.spice

.subckt tapbuffers tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vbn vdd vdd_lo vss

Xb0 tap0p tap0n b0p b0n vbn vdd vss samp_ibuf
Xb1 tap1p tap1n b1p b1n vbn vdd vss samp_ibuf
Xb2 tap2p tap2n b2p b2n vbn vdd vss samp_ibuf
Xb3 tap3p tap3n b3p b3n vbn vdd vss samp_ibuf
Xb4 tap4p tap4n b4p b4n vbn vdd vss samp_ibuf
Xb5 tap5p tap5n b5p b5n vbn vdd vss samp_ibuf
Xb6 tap6p tap6n b6p b6n vbn vdd vss samp_ibuf
Xb7 tap7p tap7n b7p b7n vbn vdd vss samp_ibuf
Xb8 tap8p tap8n b8p b8n vbn vdd vss samp_ibuf
Xb9 tap9p tap9n b9p b9n vbn vdd vss samp_ibuf

.ends tapbuffers
