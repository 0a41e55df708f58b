noise comb: combiner and output buffer stages at the crossing bias point
* ---------------------------------------------------------------------------
* noise_comb.sp : combiner and output buffer noise, stage by stage
* ---------------------------------------------------------------------------
* A template: benches/noise_sources.py fills the fields between @ signs. Each
* stage on the combiner's path is copied with its inputs held by the bench
* at the levels that noise_comb_hold.sp prints, so a copy's output carries
* its own noise and none of the stages before it.

.include @HEADER@
.include @NETLIST@

* supplies and bias
Vdd vdd 0 dc {vdd}
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* ============================================================================
* Stage copies
* ============================================================================

* AND 0, loaded by an OR input
Vs1ap s1ap 0 dc @TAP0P@
Vs1an s1an 0 dc @TAP0N@
Vs1bp s1bp 0 dc @TAP1N@
Vs1bn s1bn 0 dc @TAP1P@
Xs1 s1ap s1an s1bp s1bn s1p s1n vbn vdd 0 comb_and
XCs1p s1p 0 cparasitic c=10f
XCs1n s1n 0 cparasitic c=10f
Vl1bp l1bp 0 dc @AND1N@
Vl1bn l1bn 0 dc @AND1P@
Xl1 s1n s1p l1bp l1bn l1p l1n vbn vdd 0 comb_and
XCl1p l1p 0 cparasitic c=10f
XCl1n l1n 0 cparasitic c=10f

* first OR, loaded by the last OR
Vs2ap s2ap 0 dc @AND0N@
Vs2an s2an 0 dc @AND0P@
Vs2bp s2bp 0 dc @AND1N@
Vs2bn s2bn 0 dc @AND1P@
Xs2 s2ap s2an s2bp s2bn s2p s2n vbn vdd 0 comb_and
XCs2p s2p 0 cparasitic c=10f
XCs2n s2n 0 cparasitic c=10f
Vl2bp l2bp 0 dc @OR23N@
Vl2bn l2bn 0 dc @OR23P@
Xl2 s2p s2n l2bp l2bn l2p l2n vbn vdd 0 comb_and
XCl2p l2p 0 cparasitic c=8f
XCl2n l2n 0 cparasitic c=8f

* last OR, loaded by the output buffer
Vs3ap s3ap 0 dc @OR01N@
Vs3an s3an 0 dc @OR01P@
Vs3bp s3bp 0 dc @OR23N@
Vs3bn s3bn 0 dc @OR23P@
Xs3 s3ap s3an s3bp s3bn s3p s3n vbn vdd 0 comb_and
XCs3p s3p 0 cparasitic c=8f
XCs3n s3n 0 cparasitic c=8f
Xl3 s3n s3p l3p l3n vbn vdd 0 outbuf
XCl3 l3p l3n cap_cmim w=6.3u l=6.3u

* output buffer into the sampler's 60 fF
Vs4ap s4ap 0 dc @COMBP@
Vs4an s4an 0 dc @COMBN@
Xs4 s4ap s4an s4p s4n vbn vdd 0 outbuf
XCs4 s4p s4n cap_cmim w=6.3u l=6.3u

* noise probes, one a copy
Iz1 s1n s1p dc 0 ac 1
Iz2 s2n s2p dc 0 ac 1
Iz3 s3n s3p dc 0 ac 1
Iz4 s4n s4p dc 0 ac 1

.options @OPTIONS@

.control
set num_threads=1
@POINTS@
echo "noise_comb_done = 1"
.endc

.end
