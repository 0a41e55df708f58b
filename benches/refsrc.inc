* ---------------------------------------------------------------------------
* refsrc.inc : forwarded clock source, 50 ohm a side
* ---------------------------------------------------------------------------
* The deck defines fref. Levels are the source's open-circuit values: the
* 50 ohm source against the receiver's 50 ohm half-termination halves them
* at refp and refn, so ref_pp = 0.4 V gives 0.2 V pp a pin, 0.4 V pp
* differential.

.param ref_cm = 1.9
.param ref_pp = 0.4
.param ref_tr = 30p
.param ref_td = 0.2n

Vrefp refsp 0 pulse({ref_cm-ref_pp/2} {ref_cm+ref_pp/2} {ref_td} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Vrefn refsn 0 pulse({ref_cm+ref_pp/2} {ref_cm-ref_pp/2} {ref_td} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Rrefp refsp refp 50
Rrefn refsn refn 50
