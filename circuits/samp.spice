**********************************************************************
* samp.spice  --  nine-tap thermometer sampler, master-slave flip-flops
**********************************************************************

* one tap: data buffer and static master-slave flip-flop
.subckt samp_slice ck d s vdd_lo vss
XMN1 db d vss vss sg13_lv_nmos w=1u l=0.13u             ; same first stage as the clock buffer
XMP1 db d vdd_lo vdd_lo sg13_lv_pmos w=3u l=0.13u       ; p/n of 3 for equal rise and fall
XMN2 dd db vss vss sg13_lv_nmos w=4u l=0.13u            ; same second stage as the clock buffer
XMP2 dd db vdd_lo vdd_lo sg13_lv_pmos w=12u l=0.13u

* dummy load: the clock line's share of the other eight slices
XMDN vss dd vss vss sg13_lv_nmos w=11u l=0.13u          ; nmos gates of eight slices' clock taps
XMDP vdd_lo dd vdd_lo vdd_lo sg13_lv_pmos w=22u l=0.13u ; pmos gates of the same
XCW1 dd vss cparasitic c=10f                           ; same wire load as the clock line

* local inverted clock
XMCN ckn ck vss vss sg13_lv_nmos w=0.5u l=0.13u        ; light load: the gap between phases stays short
XMCP ckn ck vdd_lo vdd_lo sg13_lv_pmos w=1.5u l=0.13u

* master, transparent while the clock is low
XMT1N m ckn dd vss sg13_lv_nmos w=1u l=0.13u            ; wide input gate: master follows fast
XMT1P m ck dd vdd_lo sg13_lv_pmos w=2u l=0.13u
XMI1N mb m vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI1P mb m vdd_lo vdd_lo sg13_lv_pmos w=1.5u l=0.13u
XMF1N mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u         ; weak feedback, overridden by the input gate
XMF1P mf mb vdd_lo vdd_lo sg13_lv_pmos w=0.3u l=0.13u
XMT2N m ck mf vss sg13_lv_nmos w=0.3u l=0.13u
XMT2P m ckn mf vdd_lo sg13_lv_pmos w=0.3u l=0.13u

* slave, transparent while the clock is high
XMT3N sl ck mb vss sg13_lv_nmos w=0.5u l=0.13u
XMT3P sl ckn mb vdd_lo sg13_lv_pmos w=1u l=0.13u
XMI3N slb sl vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI3P slb sl vdd_lo vdd_lo sg13_lv_pmos w=1.5u l=0.13u
XMF3N sf slb vss vss sg13_lv_nmos w=0.3u l=0.13u        ; weak feedback
XMF3P sf slb vdd_lo vdd_lo sg13_lv_pmos w=0.3u l=0.13u
XMT4N sl ckn sf vss sg13_lv_nmos w=0.3u l=0.13u
XMT4P sl ck sf vdd_lo sg13_lv_pmos w=0.3u l=0.13u

* output
XMON s sl vss vss sg13_lv_nmos w=0.5u l=0.13u           ; output buffer keeps the logic load off the slave
XMOP s sl vdd_lo vdd_lo sg13_lv_pmos w=1.5u l=0.13u
.ends samp_slice

.subckt samp clk d1 d2 d3 d4 d5 d6 d7 d8 d9 s1 s2 s3 s4 s5 s6 s7 s8 s9 vdd_lo vss

* clock buffer
XMN1 ckb clk vss vss sg13_lv_nmos w=1u l=0.13u          ; pin load equal to a data input
XMP1 ckb clk vdd_lo vdd_lo sg13_lv_pmos w=3u l=0.13u
XMN2 ck ckb vss vss sg13_lv_nmos w=4u l=0.13u           ; drives the nine slices
XMP2 ck ckb vdd_lo vdd_lo sg13_lv_pmos w=12u l=0.13u
XCW1 ck vss cparasitic c=10f                           ; clock line across nine slices

* taps
XS1 ck d1 s1 vdd_lo vss samp_slice
XS2 ck d2 s2 vdd_lo vss samp_slice
XS3 ck d3 s3 vdd_lo vss samp_slice
XS4 ck d4 s4 vdd_lo vss samp_slice
XS5 ck d5 s5 vdd_lo vss samp_slice
XS6 ck d6 s6 vdd_lo vss samp_slice
XS7 ck d7 s7 vdd_lo vss samp_slice
XS8 ck d8 s8 vdd_lo vss samp_slice
XS9 ck d9 s9 vdd_lo vss samp_slice

.ends samp
