* ---------------------------------------------------------------------------
* refclk.inc : forwarded clock into the real receiver
* ---------------------------------------------------------------------------
* The deck defines fref and instantiates the bias block (vbn).

.include refsrc.inc

Xrx refp refn rxp rxn vbn vdd 0 rx
