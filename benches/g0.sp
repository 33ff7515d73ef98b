* g0: the core's track conductance G0 against V_BP, op and .ac, both modes
*
* The core held in its track state (S5/S6 open, equaliser open, Msn/Msp on
* at their on-levels), biased by the bias cell. G0 is the half-circuit
* conductance of an output node, G0 = 2 g_sw + g_out - g_m5 (Bulcom
* architecture, The two loops), read at 1 kHz from a differential current
* drive: 0.5 A into outp and out of outn gives G0 = 1 / (v(outp) - v(outn)).
* A 10 kOhm bench resistor across the outputs keeps the symmetric operating
* point where G0 < 0 (the op would otherwise find a latched state); its
* 2/R = 200 uS is taken off the reading. The hold nodes, which have no DC
* path in track, sit at the output common mode through 100 MOhm.
* Cases: speed 1 and 0, V_BP = VDD - 0.25 V, VDD - 0.125 V and VDD (a bench
* source). Figures, for each mode (fast, slow): G0 in uS at the three V_BP
* (g0_MODE_lo_us, _mid_us, _hi_us), the output common mode and the two
* on-levels at mid-range V_BP (cm_MODE_v, vsp_MODE_v, vsn_MODE_v), and
* where G0 crosses zero, as VDD - V_BP in mV by linear interpolation
* (g0_zero_MODE_mv, printed only where G0 changes sign inside the range),
* VDD less vsn at mid-range V_BP (vsn_headroom_MODE_mv: the Msn on-level's
* PMOS source needs it), the input device M1's V_DS less its V_DSsat and the
* cascode M3's, at mid-range V_BP (m1_vds_margin_MODE_mv, m3_vds_margin_MODE_mv:
* the pair in saturation, design review DR17; the replica's M1 shares vcas and
* the tail's level),
* and the two modes' difference (zero_diff_mv), a stand-in for the
* difference of the replica's locks (design review DR15).
* Not in this bench: the replica, whose lock is read by the bulk benches.

.param spd=1 dvbp=0.125
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
rib vdd ibias 10meg
vspd sp0 vss {spd*vdd}
xbsp speed sp0 vdd vss sg13g2_buf_1
xbias vdd vss ibias speed vicm vbn pb vcas vsn vsp bias
vcm vcm0 vss 0.7
rcm vcm0 vicm 10k
rgp vicm gp 1k
rgn vicm gn 1k
vbps vdd vbp0 {dvbp}
rbp vbp0 vbp 10k

* track state: static levels from kit buffers
xbeq  eq    vss vdd vss sg13g2_buf_1
xbeqb eq_b  vdd vdd vss sg13g2_buf_1
xbfb  fb    vss vdd vss sg13g2_buf_1
xbfbb fb_b  vdd vdd vss sg13g2_buf_1
xbch  chr   vss vdd vss sg13g2_buf_1
xbchb chr_b vdd vdd vss sg13g2_buf_1
xbsw  sw    vdd vdd vss sg13g2_buf_1
xbswb sw_b  vss vdd vss sg13g2_buf_1
xben  en    vss vdd vss sg13g2_buf_1
xbenb en_b  vdd vdd vss sg13g2_buf_1

xdut vdd vss gp gn vicm vbp outp outn vbn pb vcas vsn vsp eq eq_b fb fb_b chr chr_b sw sw_b en en_b core

* bench-side: hold nodes at the output common mode, symmetric-point keeper, drive
ecm cm vss vol={(v(outp)+v(outn))/2}
rh1 xdut.h1 cm 100meg noisy=0
rh2 xdut.h2 cm 100meg noisy=0
rkeep outp outn 10k noisy=0
iinp vss outp dc 0 ac 0.5
iinn outn vss dc 0 ac 0.5

.csparam vddv={vdd}
.control
set num_threads=1
let g0v = vector(3)
let zf = -1
let zs = -1
* suffixes after $mode, which ngspice would read as part of the name
set _v = "_v"
set _lo = "_lo_us"
set _mid = "_mid_us"
set _hi = "_hi_us"
set _mv = "_mv"
foreach sp 1 0
  if $sp eq 1
    set mode = fast
  else
    set mode = slow
  end
  let i = 0
  foreach dv 0.25 0.125 0
    alterparam spd = $sp
    alterparam dvbp = $dv
    reset
    op
    if $dv eq 0.125
      let cmv = (v(outp) + v(outn)) / 2
      let vspv = v(vsp)
      let vsnv = v(vsn)
      echo "cm_$mode$_v = $&cmv"
      echo "vsp_$mode$_v = $&vspv"
      echo "vsn_$mode$_v = $&vsnv"
      let vsnh = (vddv - vsnv) * 1000
      echo "vsn_headroom_$mode$_mv = $&vsnh"
      let m1m = 1000 * (@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss])
      let m3m = 1000 * (@n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss])
      echo "m1_vds_margin_$mode$_mv = $&m1m"
      echo "m3_vds_margin_$mode$_mv = $&m3m"
    end
    ac lin 1 1k 1k
    let const.g0v[i] = 1e6 * real(1 / (v(outp) - v(outn))) - 200
    destroy all
    let i = i + 1
  end
  let glo = g0v[0]
  let gmid = g0v[1]
  let ghi = g0v[2]
  echo "g0_$mode$_lo = $&glo"
  echo "g0_$mode$_mid = $&gmid"
  echo "g0_$mode$_hi = $&ghi"
  * zero crossing: G0 falls as V_BP rises (higher |Vt| of Msp)
  let z = -1
  if (glo ge 0) and (gmid lt 0)
    let z = 250 - 125 * glo / (glo - gmid)
  end
  if (gmid ge 0) and (ghi lt 0)
    let z = 125 - 125 * gmid / (gmid - ghi)
  end
  if z lt 0
    echo "g0: $mode mode: G0 does not change sign inside V_BP's range"
  else
    echo "g0_zero_$mode$_mv = $&z"
  end
  if $sp eq 1
    let const.zf = z
  else
    let const.zs = z
  end
end
if (const.zf ge 0) and (const.zs ge 0)
  let zd = const.zf - const.zs
  echo "zero_diff_mv = $&zd"
end
.endc
.end
