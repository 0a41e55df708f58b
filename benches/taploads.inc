* ---------------------------------------------------------------------------
* taploads.inc : sampler input side on every tap, sampler off
* ---------------------------------------------------------------------------
* These are the sampler's own input buffers and converter stand-ins from
* circuits/samp.spice, with the phase path's converters on buffers 0 and 8.
* Each buffer output also carries the driver behind it with its tail line at
* vss, as the sampler sits in lock with samp_en low. The latches and the rest
* of the sampler are left out because they cost 7 s of CPU a simulated ns,
* and they are separated from the taps by the off drivers.

.include ../circuits/samp.spice

.subckt taploads tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ tap5p tap5n tap6p tap6n tap7p tap7n tap8p tap8n tap9p tap9n
+ vbn vdd vdd_lo vss

* input buffers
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

* converter stand-ins
Xd1 b1p b1n vbn vdd vss samp_cin
Xd2 b2p b2n vbn vdd vss samp_cin
Xd3 b3p b3n vbn vdd vss samp_cin
Xd4 b4p b4n vbn vdd vss samp_cin
Xd5 b5p b5n vbn vdd vss samp_cin
Xd6 b6p b6n vbn vdd vss samp_cin
Xd7 b7p b7n vbn vdd vss samp_cin
Xd9 b9p b9n vbn vdd vss samp_cin

* phase path converters
Xc0 b0p b0n c0 vbn vdd vdd_lo vss c2c
Xc8 b8p b8n c8 vbn vdd vdd_lo vss c2c
XWc0 c0 vss cparasitic c=8f
XWc8 c8 vss cparasitic c=8f

* clock and data drivers, tails off
Xk0 b0p b0n k0p k0n vss vdd vss samp_drv
Xk1 b1p b1n k1p k1n vss vdd vss samp_drv
Xk2 b2p b2n k2p k2n vss vdd vss samp_drv
Xk3 b3p b3n k3p k3n vss vdd vss samp_drv
Xk4 b4p b4n k4p k4n vss vdd vss samp_drv
Xk5 b5p b5n k5p k5n vss vdd vss samp_drv
Xk6 b6p b6n k6p k6n vss vdd vss samp_drv
Xk7 b7p b7n k7p k7n vss vdd vss samp_drv
Xk8 b8p b8n k8p k8n vss vdd vss samp_drv
Xk9 b9p b9n k9p k9n vss vdd vss samp_drv

.ends taploads
