samp: sampling offset of a tap against the clock, rising and falling data
.param tdat = 1.3n
.param dpol = 1

* bench drivers: a 30 ps source edge through two inverters, as the converter's output stage
vsup vdd_lo 0 dc {vdd_lo}
vck ckin 0 pulse(0 {vdd_lo} 0.2n 30p 30p 0.5n 1n)
vdt dtin 0 pwl(0 {(1-dpol)*vdd_lo} {tdat} {(1-dpol)*vdd_lo} {tdat+30p} {dpol*vdd_lo})
xck1 ckb1 ckin vdd_lo 0 drv_inv
xck2 clkp ckb1 vdd_lo 0 drv_inv
xdt1 dtb1 dtin vdd_lo 0 drv_inv
xdt2 d1p dtb1 vdd_lo 0 drv_inv
vick clkp clk 0
vid d1p d1 0
xwc clk 0 cparasitic c=5f
xwd d1 0 cparasitic c=5f

* device under test: tap 1 swept, the others static
xs clk d1 vdd_lo vdd_lo vdd_lo vdd_lo 0 0 0 0 s1 s2 s3 s4 s5 s6 s7 s8 s9 vdd_lo 0 samp

* logic loads on the outputs
xl1 o1 s1 vdd_lo 0 drv_inv
xcl1 s1 0 cparasitic c=5f

.subckt drv_inv y a vdd_lo vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u
.ends drv_inv

.control
* clock edges reach the pins near 0.25 ns (setting edge) and 1.25 ns (measured edge);
* the first edge leaves s1 opposite to the level the data edge brings
let results = vector(2)
let pol = 0
while pol < 2
  let dp = 1 - pol
  alterparam dpol = $&dp
  let lo = 0.9e-9
  let hi = 1.42e-9
  let iter = 0
  let okcount = 0
  let tdlast = 0
  let tddlast = 0
  let tck = 0
  while iter < 12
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
    tran 2p 1.8n 0 2p
    meas tran sv find v(s1) at=1.75n
    meas tran s0 find v(s1) at=1.15n
    meas tran tckm when v(clk)=0.6 rise=2
    if dp eq 1
      meas tran tddm when v(d1)=0.6 rise=1
    else
      meas tran tddm when v(d1)=0.6 fall=1
    end
    let got = sv gt 0.6
    let first = s0 gt 0.6
    let early = got eq dp
    if iter eq 0
      let okcount = okcount + early
    end
    if iter eq 1
      let okcount = okcount + 1 - early
    end
    if iter gt 1
      if early eq 1
        let lo = td
      else
        let hi = td
      end
    end
    if first eq dp
      let okcount = okcount - 10
    end
    let tdlast = td
    let tddlast = tddm
    let tck = tckm
    let iter = iter + 1
  end
  * pin-to-pin time at the flip point
  let tflip = tddlast + (lo + hi)/2 - tdlast
  let off = (tck - tflip)*1e12
  if okcount lt 2
    let off = 1000
  end
  let results[pol] = off
  let pol = pol + 1
end
let offset_ps = results[0]
let offset_fall_ps = results[1]
echo "offset_ps = $&offset_ps"
echo "offset_fall_ps = $&offset_fall_ps"

* pin loads seen by the converters: charge over the last rising edge
meas tran qck integ i(vick) from=1.1n to=1.5n
let cin_clk_ff = qck/0.6*0.5e15
echo "cin_clk_ff = $&cin_clk_ff"
.endc
.end
