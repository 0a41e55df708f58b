# leodll block interfaces

## 1. Conventions

Every block is one `.subckt` in `circuits/NAME.spice` with the same name. Pins are ordered signals,
controls, bias, supplies. Private helper subcircuits in a file carry the block's name as a prefix
(`comb_and`, `dcell_pair`).

The following levels hold in every block.

| class | level | notes |
|---|---|---|
| vdd | 2.5 V ±5 % | HBT blocks, pump, refdet |
| vdd_lo | 1.2 V ±5 % | converters' CMOS side, PFD, sampler, logic |
| vss | 0 V | one ground, also the substrate (bn) of every kit device |
| CML ("tap level") | high at vdd, low at vdd − 0.30 V, single-ended swing 0.25 to 0.40 V | every CML input takes this level directly; a block that needs a lower common mode shifts it inside |
| CMOS logic | 0 / vdd_lo | band, trim, cal, appr, preset, hold, arm, and every PFD, sampler and refdet pin |
| vcp, vcn | differential control vc = vcp − vcn, −0.4 V (V_min, shortest delay) to +0.4 V (V_max, longest delay) around the common mode vcm = 1.2 V | higher vc, longer delay; vcp and vcn drive MOS gates only, no DC current |
| presets | vpre_lo = 1.0 V, vcm = 1.2 V, vpre_hi = 1.4 V, all referred to vss | V_min: vcp = vpre_lo, vcn = vpre_hi; V_mid: both at vcm; V_max: vcp = vpre_hi, vcn = vpre_lo |

The pump's `up` sinks from vcn, so vc rises and the line lengthens; `dn` sinks from vcp and shortens it. The PFD asserts `up` from the
feedback edge (tap 8) and `dn` from the reference edge (tap 0), so a short line, whose tap 8 comes
before the next tap 0, gets `up`.

## 2. Tail bias

`vbn` is the base line of every npn tail. The unit leg is an npn13G2 with Nx=1 and an rppd emitter
resistor of w=1u, l=7.5u to vss. At vbn the unit leg carries 100 µA at the typical corner, and the
bias block makes that current scale as 1/R_rppd, so I·R_load swings stay constant. A tail of k units
is an npn13G2 with Nx=k and an rppd of w=k·1u, l=7.5u (k up to 8; repeat the pair for more).

Every bench takes vbn and the other bias lines from the bias block itself, and drives its clock through the
real receiver from a 50 Ω source per side (benches/refclk.inc).

## 3. Block ports

The blocks and their subcircuit pins are listed below.

| block | pins | current (typ) |
|---|---|---|
| bias | vbn vcm vpre_lo vpre_hi icp vdd vss | 0.6 mA |
| rx | refp refn rxp rxn vbn vdd vss | 2.0 mA |
| dcell | inp inn outp outn vcp vcn band0 band1 band2 vbn vdd vss | 1.2 mA |
| vcdl | rxp rxn tap0p tap0n … tap9p tap9n vcp vcn band0 band1 band2 vbn vdd vss | 12 mA |
| comb | tap0p tap0n … tap9p tap9n combp combn vbn vdd vss | 7.0 mA |
| outbuf | inp inn outp outn vbn vdd vss | 3.0 mA |
| div8 | inp inn divp divn vbn vdd vss | 2.0 mA |
| c2c | inp inn out vbn vdd vdd_lo vss | 0.2 mA from vdd; two converters and the PFD draw 1.05 mA from vdd_lo (pfd bench, tt) |
| pfd | ref fb arm up dn win vdd_lo vss | |
| samp | tap0p tap0n … tap9p tap9n samp_en b0p b0n b8p b8n s1 … s9 vbn vdd vdd_lo vss | 3.8 mA (buffers and converter dummies), 5.3 mA more with samp_en high (sampload bench, tt) |
| cp | up dn trim0 trim1 trim2 trim3 cal appr preset0 preset1 hold vcp vcn vcm vpre_lo vpre_hi icp vdd vdd_lo vss | 2.6 mA idle at code 8 (cp bench, tt) |
| cf | vcp vcn vss | |
| refdet | clk ref_ok vbn vdd vdd_lo vss | 0.1 mA |
| refgap | rxp rxn ref_gap vbn vdd vdd_lo vss | 0.116 mA from both supplies (refgap bench, tt) |
| vcmon | vcp vcn vc_hi vc_lo vpre_lo vpre_hi vbn vdd vdd_lo vss | 0.056 mA from both supplies (vcmon bench, tt) |
| biasok | vbn vcm bias_ok vdd vdd_lo vss | 0.028 mA from both supplies (biasok bench, tt) |

Notes on the pins:
- comb takes taps 8 and 9 only to load them exactly as taps 0 to 7 are loaded.
- bias sources `icp`, a 50 µA reference current, into the pump's own diode.
- cp: preset[1:0] = 01 forces V_min, 10 V_mid, 11 V_max, 00 releases; `hold` steers every sink into the
  dump node; `cal` adds I_cal = I_CP/K upward alone (up and dn ignored); `appr` adds 8·I_cal upward alone.
- samp holds one input buffer a tap, always biased whatever `samp_en` does, so the tap loads never move.
  b0p/b0n and b8p/b8n are the buffered taps 0 and 8 for the phase path's converters; the other buffers
  carry an equal dummy converter input. s_k is tap k high at the tap 0 edge; `samp_en` low powers down the
  latches, drivers and converters only.
