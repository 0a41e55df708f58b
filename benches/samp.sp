samp bench: aperture offset of the thermometer sampler, rising and falling data
* ---------------------------------------------------------------------------
* samp.sp : sampler offset, tap 1 against the tap 0 clock
* ---------------------------------------------------------------------------

.param fref = 1e9
.param tdat = 0
.param dpol = 1
.include benches/refclk.inc

.csparam tstep = {1/fref/200}
.csparam tstop = {ref_td+5.6/fref}
.csparam tread = {ref_td+5.35/fref}
.csparam vlogic = {vdd_lo}
* polarities run, 0 rising and 1 falling data (the model bench runs one a deck)
.csparam pol_first = 0
.csparam pol_last = 1

* supplies
Vdd  vdd  0 dc {vdd}
Vlo  vdd_lo 0 dc {vdd_lo}
Ven  samp_en 0 dc {vdd_lo}

* bias
Xbias vbn vcm vpre_lo vpre_hi icp vdd 0 bias

* ============================================================================
* Taps
* ============================================================================
* Tap 0 is the reference through the receiver. Tap 1 is a copy of it through
* an equal receiver, moved by tdat and inverted for falling data. Taps 2 to 9
* sit high from a third receiver with a static input.

Vdp dsp 0 pulse({ref_cm-(2*dpol-1)*ref_pp/2} {ref_cm+(2*dpol-1)*ref_pp/2} {ref_td+tdat} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Vdn dsn 0 pulse({ref_cm+(2*dpol-1)*ref_pp/2} {ref_cm-(2*dpol-1)*ref_pp/2} {ref_td+tdat} {ref_tr} {ref_tr} {0.5/fref-ref_tr} {1/fref})
Rdp dsp dinp 50
Rdn dsn dinn 50
Xrxd dinp dinn tap1p tap1n vbn vdd 0 rx

Vsp ssp 0 dc {ref_cm+ref_pp/2}
Vsn ssn 0 dc {ref_cm-ref_pp/2}
Rsp ssp sinp 50
Rsn ssn sinn 50
Xrxs sinp sinn tapsp tapsn vbn vdd 0 rx

* line wire on every driven tap
XW0p rxp   0 cparasitic c=20f
XW0n rxn   0 cparasitic c=20f
XW1p tap1p 0 cparasitic c=20f
XW1n tap1n 0 cparasitic c=20f

* ============================================================================
* Sampler and its phase-path converters
* ============================================================================

Xs rxp rxn tap1p tap1n tapsp tapsn tapsp tapsn tapsp tapsn tapsp tapsn
+ tapsp tapsn tapsp tapsn tapsp tapsn tapsp tapsn
+ samp_en b0p b0n b8p b8n s1 s2 s3 s4 s5 s6 s7 s8 s9 vbn vdd vdd_lo 0 samp

Xc0 b0p b0n c0 vbn vdd vdd_lo 0 c2c
Xc8 b8p b8n c8 vbn vdd vdd_lo 0 c2c
XWc0 c0 0 cparasitic c=8f
XWc8 c8 0 cparasitic c=8f

* logic load on s1
XMl o1 s1 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMlp o1 s1 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
save v(rxp) v(rxn) v(tap1p) v(tap1n) v(s1) v(xs.xs1.mp) v(xs.xs1.mn)

* ---- bisection on the data delay, rising then falling data ----
* tdat is the source delay of the data against the clock. The decision is
* the master's held bit after the sixth clock edge, when the clock line's
* level has settled. The converter must give that bit at both ends of the
* range. The flip time is carried to the pins through the crossing times
* of the last run.
let results = vector(2)
let pol = pol_first
while pol le pol_last
  let dp = 1 - pol
  alterparam dpol = $&dp
  let lo = -20e-12
  let hi = 20e-12
  let iter = 0
  let ok = 0
  let tdlast = 0
  let tpin = 0
  while iter < 8
    if iter eq 0
      let td = lo
    else
      if iter eq 1
        let td = hi
      else
        let td = (lo + hi)/2
      end
    end
    alterparam tdat = $&td
    reset
    tran $&tstep $&tstop 0 $&tstep
    let tck = -1
    let tdd = -1
    let dck = v(rxp) - v(rxn)
    let ddat = v(tap1p) - v(tap1n)
    let dm = v(xs.xs1.mp) - v(xs.xs1.mn)
    meas tran tckm when dck=0 rise=5
    if dp eq 1
      meas tran tddm when ddat=0 rise=5
    else
      meas tran tddm when ddat=0 fall=5
    end
    let tck = tckm
    let tdd = tddm
    meas tran sv find v(s1) at=$&tread
    meas tran mv find dm at=$&tread
    let s = sv gt vlogic/2
    let m = mv gt 0
    let early = m eq dp
    if iter lt 2
      if s ne m
        let ok = ok - 10
      end
    end
    if tck lt 0
      let ok = ok - 10
    end
    if tdd lt 0
      let ok = ok - 10
    end
    if iter eq 0
      let ok = ok + early
    end
    if iter eq 1
      let ok = ok + 1 - early
    end
    if iter gt 1
      if early eq 1
        let lo = td
      else
        let hi = td
      end
    end
    let tdlast = td
    let tpin = tdd - tck
    let iter = iter + 1
  end
  * pin-to-pin data lead at the flip point
  let off = -(tpin + (lo + hi)/2 - tdlast)*1e12
  if ok lt 2
    let off = 1000
  end
  let results[pol] = off
  let pol = pol + 1
end
if pol_first eq 0
  let offset_ps = results[0]
  echo "offset_ps = $&offset_ps"
end
if pol_last eq 1
  let offset_fall_ps = results[1]
  echo "offset_fall_ps = $&offset_fall_ps"
end
.endc
.end
