phases: break-before-make gaps of the switch controls, seq + phases at 400 MHz
* The synthesised sequencer (kit transistors) drives the phases cell; every
* output carries 10 fF for its switch gates. clk4 comes from a kit buffer fed
* by a 50 ps pulse; rst_n, oc_en and speed come through kit buffers too.
* Timeline (clk4 rises at 6 ns + k 2.5 ns, held low before):
*   0-3 ns rst_n low; speed 0 -> 1 at 1 ns: spd_r follows (pass-through)
*   3 ns release; speed 1 -> 0 at 4.5 ns while clk4 is held: spd_r holds 1
*   6, 8.5 ns: reset synchroniser. First decision (oc_r = 1 from reset):
*   cancel 11, track 13.5, latch 16 ns. 18.5 ns: first boundary, oc_r and
*   spd_r take the pins (oc_en 0, speed 0). Second decision (oc = 0):
*   cancel 21, track 23.5, latch 26 ns. 28.5 ns: oc_r = 1 again (oc_en
*   1 from 22 ns); cancel at 31 ns. End at 33.5 ns.
* Edges are taken at vdd/2. A switch driven by a true and a complement
* gate is off at the later of its two off edges and on at the earlier of
* its two on edges; a gap runs from the one event to the other. The latch
* ends carry both changes of oc.
* Prints gap_<name>_ps, their minimum gap_min_ps, lat_sr_delay_ps (lat
* rising to lat_sr rising), clk4 -> lat and clk4 -> latch drivers, clk4
* -> S5/S6 closed and clk4 -> S1/S2 closed (the part of cancel and of
* track that the sequence takes), fb_on_ns (S5/S6 closed, from the earlier
* of fb and fb_b turning them on to the later turning them off: the cancel
* loop's window, design review DR19), clk4 -> qclk, supply power p_uw, the
* depth of any glitch on a held output, and spd_errors. A measure that
* finds no edge prints ERROR and makes gap_min_ps = -1.

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* clk4: 400 MHz pulse into a kit buffer, held low until 6 ns
vck ckp 0 pulse(0 {vdd} 6n 50p 50p 1.2n 2.5n)
xbck clk4 ckp vdd 0 sg13g2_buf_1
vrs rsp 0 pwl(0 0 3n 0 3.05n {vdd})
xbrs rst_n rsp vdd 0 sg13g2_buf_1
voc ocp 0 pwl(0 0 22n 0 22.05n {vdd})
xboc oc_en ocp vdd 0 sg13g2_buf_1
vsp spp 0 pwl(0 0 1n 0 1.05n {vdd} 4.5n {vdd} 4.55n 0)
xbsp speed spp vdd 0 sg13g2_buf_1

xseq vdd 0 clk4 rst_n oc_en speed rst can trk lat oc_r spd_r qclk seq
xph vdd 0 rst can trk lat oc_r s_vcm s_vcm_b s_in s_in_b eq eq_b fb fb_b
+ chr chr_b sw sw_b en en_b lat_sr phases

* switch gates, the SR latch enable, the output flip-flop's clock and the
* bias mode input: about 10 fF each
cl1 s_vcm 0 10f
cl2 s_vcm_b 0 10f
cl3 s_in 0 10f
cl4 s_in_b 0 10f
cl5 eq 0 10f
cl6 eq_b 0 10f
cl7 fb 0 10f
cl8 fb_b 0 10f
cl9 chr 0 10f
cl10 chr_b 0 10f
cl11 sw 0 10f
cl12 sw_b 0 10f
cl13 en 0 10f
cl14 en_b 0 10f
cl15 lat_sr 0 10f
cl16 qclk 0 10f
cl17 spd_r 0 10f

.save v(vdd) i(vdd) v(clk4) v(lat) v(spd_r) v(qclk)
+ v(s_vcm) v(s_vcm_b) v(s_in) v(s_in_b) v(eq) v(eq_b) v(fb) v(fb_b)
+ v(chr) v(chr_b) v(sw) v(sw_b) v(en) v(en_b) v(lat_sr)

.control
set num_threads=1
* uic: the bench starts from zero and resolves with rst_n low; the DC
* operating point of the kit's delay cells fails to converge at the slow corner.
tran 20p 33.5n uic
define mx(p, q) (p + q + abs(p - q))/2
define mn(p, q) (p + q - abs(p - q))/2
let vh = vecmax(v(vdd))/2
let nfail = 0

* Every edge time starts at -1: a measure that finds no edge leaves it so.
let a_clk4_r = -1
let a_eq_f = -1
let a_eqb_r = -1
let a_fb_r = -1
let a_fbb_f = -1
let b_clk4_r = -1
let b_fb_f = -1
let b_fbb_r = -1
let b_svcm_f = -1
let b_svcmb_r = -1
let b_sin_r = -1
let b_sinb_f = -1
let c_clk4_r = -1
let c_lat_r = -1
let c_sw_f = -1
let c_swb_r = -1
let c_en_r = -1
let c_enb_f = -1
let c_latsr_r = -1
let d_clk4_r = -1
let d_qclk_r = -1
let d_latsr_f = -1
let d_eq_r = -1
let d_eqb_f = -1
let d_sin_f = -1
let d_sinb_r = -1
let d_svcm_r = -1
let d_svcmb_f = -1
let d_chr_r = -1
let d_chrb_f = -1
let f_eq_f = -1
let f_eqb_r = -1
let f_chr_f = -1
let f_chrb_r = -1
let f_svcm_f = -1
let f_svcmb_r = -1
let f_sin_r = -1
let f_sinb_f = -1
let g_clk4_r = -1
let g_lat_r = -1
let g_latsr_r = -1
let h_latsr_f = -1
let h_eq_r = -1
let h_eqb_f = -1
let h_sin_f = -1
let h_sinb_r = -1
let h_svcm_r = -1
let h_svcmb_f = -1
let i_fb_r = -1
let i_fbb_f = -1

* a: cancel start at 11 ns, oc = 1
meas tran a_clk4_r when v(clk4)=$&vh rise=1 td=10.9n
meas tran a_eq_f when v(eq)=$&vh fall=1 td=10.9n
meas tran a_eqb_r when v(eq_b)=$&vh rise=1 td=10.9n
meas tran a_fb_r when v(fb)=$&vh rise=1 td=10.9n
meas tran a_fbb_f when v(fb_b)=$&vh fall=1 td=10.9n
* b: track start at 13.5 ns, oc = 1
meas tran b_clk4_r when v(clk4)=$&vh rise=1 td=13.4n
meas tran b_fb_f when v(fb)=$&vh fall=1 td=13.4n
meas tran b_fbb_r when v(fb_b)=$&vh rise=1 td=13.4n
meas tran b_svcm_f when v(s_vcm)=$&vh fall=1 td=13.4n
meas tran b_svcmb_r when v(s_vcm_b)=$&vh rise=1 td=13.4n
meas tran b_sin_r when v(s_in)=$&vh rise=1 td=13.4n
meas tran b_sinb_f when v(s_in_b)=$&vh fall=1 td=13.4n
* c: latch start at 16 ns, oc = 1
meas tran c_clk4_r when v(clk4)=$&vh rise=1 td=15.9n
meas tran c_lat_r when v(lat)=$&vh rise=1 td=15.9n
meas tran c_sw_f when v(sw)=$&vh fall=1 td=15.9n
meas tran c_swb_r when v(sw_b)=$&vh rise=1 td=15.9n
meas tran c_en_r when v(en)=$&vh rise=1 td=15.9n
meas tran c_enb_f when v(en_b)=$&vh fall=1 td=15.9n
meas tran c_latsr_r when v(lat_sr)=$&vh rise=1 td=15.9n
* d: latch end at 18.5 ns, oc 1 -> 0
meas tran d_clk4_r when v(clk4)=$&vh rise=1 td=18.4n
meas tran d_qclk_r when v(qclk)=$&vh rise=1 td=18.4n
meas tran d_latsr_f when v(lat_sr)=$&vh fall=1 td=18.4n
meas tran d_eq_r when v(eq)=$&vh rise=1 td=18.4n
meas tran d_eqb_f when v(eq_b)=$&vh fall=1 td=18.4n
meas tran d_sin_f when v(s_in)=$&vh fall=1 td=18.4n
meas tran d_sinb_r when v(s_in_b)=$&vh rise=1 td=18.4n
meas tran d_svcm_r when v(s_vcm)=$&vh rise=1 td=18.4n
meas tran d_svcmb_f when v(s_vcm_b)=$&vh fall=1 td=18.4n
meas tran d_chr_r when v(chr)=$&vh rise=1 td=18.4n
meas tran d_chrb_f when v(chr_b)=$&vh fall=1 td=18.4n
* f: track start at 23.5 ns, oc = 0
meas tran f_eq_f when v(eq)=$&vh fall=1 td=23.4n
meas tran f_eqb_r when v(eq_b)=$&vh rise=1 td=23.4n
meas tran f_chr_f when v(chr)=$&vh fall=1 td=23.4n
meas tran f_chrb_r when v(chr_b)=$&vh rise=1 td=23.4n
meas tran f_svcm_f when v(s_vcm)=$&vh fall=1 td=23.4n
meas tran f_svcmb_r when v(s_vcm_b)=$&vh rise=1 td=23.4n
meas tran f_sin_r when v(s_in)=$&vh rise=1 td=23.4n
meas tran f_sinb_f when v(s_in_b)=$&vh fall=1 td=23.4n
* g: latch start at 26 ns, oc = 0
meas tran g_clk4_r when v(clk4)=$&vh rise=1 td=25.9n
meas tran g_lat_r when v(lat)=$&vh rise=1 td=25.9n
meas tran g_latsr_r when v(lat_sr)=$&vh rise=1 td=25.9n
* h: latch end at 28.5 ns, oc 0 -> 1
meas tran h_latsr_f when v(lat_sr)=$&vh fall=1 td=28.4n
meas tran h_eq_r when v(eq)=$&vh rise=1 td=28.4n
meas tran h_eqb_f when v(eq_b)=$&vh fall=1 td=28.4n
meas tran h_sin_f when v(s_in)=$&vh fall=1 td=28.4n
meas tran h_sinb_r when v(s_in_b)=$&vh rise=1 td=28.4n
meas tran h_svcm_r when v(s_vcm)=$&vh rise=1 td=28.4n
meas tran h_svcmb_f when v(s_vcm_b)=$&vh fall=1 td=28.4n
* i: cancel start at 31 ns, oc = 1 again
meas tran i_fb_r when v(fb)=$&vh rise=1 td=30.9n
meas tran i_fbb_f when v(fb_b)=$&vh fall=1 td=30.9n

foreach m a_clk4_r a_eq_f a_eqb_r a_fb_r a_fbb_f b_clk4_r b_fb_f b_fbb_r
  let tmp = $m
  if tmp < 0
    echo "ERROR: phases: no edge for $m"
    let nfail = nfail + 1
  end
end
foreach m b_svcm_f b_svcmb_r b_sin_r b_sinb_f c_clk4_r c_lat_r c_sw_f c_swb_r
  let tmp = $m
  if tmp < 0
    echo "ERROR: phases: no edge for $m"
    let nfail = nfail + 1
  end
end
foreach m c_en_r c_enb_f c_latsr_r d_clk4_r d_qclk_r d_latsr_f d_eq_r d_eqb_f
  let tmp = $m
  if tmp < 0
    echo "ERROR: phases: no edge for $m"
    let nfail = nfail + 1
  end
end
foreach m d_sin_f d_sinb_r d_svcm_r d_svcmb_f d_chr_r d_chrb_f f_eq_f f_eqb_r
  let tmp = $m
  if tmp < 0
    echo "ERROR: phases: no edge for $m"
    let nfail = nfail + 1
  end
end
foreach m f_chr_f f_chrb_r f_svcm_f f_svcmb_r f_sin_r f_sinb_f g_clk4_r g_lat_r
  let tmp = $m
  if tmp < 0
    echo "ERROR: phases: no edge for $m"
    let nfail = nfail + 1
  end
end
foreach m g_latsr_r h_latsr_f h_eq_r h_eqb_f h_sin_f h_sinb_r h_svcm_r h_svcmb_f
  let tmp = $m
  if tmp < 0
    echo "ERROR: phases: no edge for $m"
    let nfail = nfail + 1
  end
end
foreach m i_fb_r i_fbb_f
  let tmp = $m
  if tmp < 0
    echo "ERROR: phases: no edge for $m"
    let nfail = nfail + 1
  end
end

* gap = (earliest edge of the later event) - (latest edge of the earlier one)
let gap_eq_fb_ps = 1e12*(mn(a_fb_r, a_fbb_f) - mx(a_eq_f, a_eqb_r))
let gap_fb_svcm_ps = 1e12*(mn(b_svcm_f, b_svcmb_r) - mx(b_fb_f, b_fbb_r))
let gap_svcm_sin_ps = 1e12*(mn(b_sin_r, b_sinb_f) - mx(b_svcm_f, b_svcmb_r))
let gap_latsr_eq_ps = 1e12*(mn(d_eq_r, d_eqb_f) - d_latsr_f)
let gap_sin_svcm_ps = 1e12*(mn(d_svcm_r, d_svcmb_f) - mx(d_sin_f, d_sinb_r))
let gap_fb_chr_ps = 1e12*(mn(d_chr_r, d_chrb_f) - mx(b_fb_f, b_fbb_r))
* with oc = 0 the equaliser opens last, once S1/S2 have closed and the gates have settled (design review DR1)
let gap_sin_eq0_ps = 1e12*(mn(f_eq_f, f_eqb_r) - mx(f_sin_r, f_sinb_f))
let gap_chr_svcm0_ps = 1e12*(mn(f_svcm_f, f_svcmb_r) - mx(f_chr_f, f_chrb_r))
let gap_svcm_sin0_ps = 1e12*(mn(f_sin_r, f_sinb_f) - mx(f_svcm_f, f_svcmb_r))
let gap_latsr_eq0_ps = 1e12*(mn(h_eq_r, h_eqb_f) - h_latsr_f)
let gap_sin_svcm0_ps = 1e12*(mn(h_svcm_r, h_svcmb_f) - mx(h_sin_f, h_sinb_r))
let gap_chr_fb_ps = 1e12*(mn(i_fb_r, i_fbb_f) - mx(f_chr_f, f_chrb_r))
let gap_min_ps = 1e12
foreach g gap_eq_fb_ps gap_fb_svcm_ps gap_svcm_sin_ps gap_latsr_eq_ps gap_sin_svcm_ps gap_fb_chr_ps
  let tmp = $g
  let gap_min_ps = mn(gap_min_ps, tmp)
  echo "$g = $&tmp"
end
foreach g gap_sin_eq0_ps gap_chr_svcm0_ps gap_svcm_sin0_ps gap_latsr_eq0_ps gap_sin_svcm0_ps gap_chr_fb_ps
  let tmp = $g
  let gap_min_ps = mn(gap_min_ps, tmp)
  echo "$g = $&tmp"
end

* lat_sr waits for the core; the latch drivers follow the lat flop at once
let lat_sr_delay_ps = 1e12*(c_latsr_r - c_lat_r)
let lat_sr_delay0_ps = 1e12*(g_latsr_r - g_lat_r)
let clk_lat_ps = 1e12*(c_lat_r - c_clk4_r)
let clk_qclk_ps = 1e12*(d_qclk_r - d_clk4_r)
* supply power of seq, phases and the four pin buffers, loads included,
* over two whole decisions (11 to 31 ns)
meas tran ivdd avg i(vdd) from=11n to=31n
let p_uw = -1e6*ivdd*2*vh
* what the gaps take from cancel and track: clk4 to S5/S6 closed, to S1/S2 closed
let clk_fb_ps = 1e12*(mn(a_fb_r, a_fbb_f) - a_clk4_r)
* S5/S6's conduction: on at the earlier of fb and fb_b, off at the later
let fb_on_ns = 1e9*(mx(b_fb_f, b_fbb_r) - mn(a_fb_r, a_fbb_f))
let clk_sin_ps = 1e12*(mn(b_sin_r, b_sinb_f) - b_clk4_r)
let clk_latdrv_ps = 1e12*(mx(mx(c_sw_f, c_swb_r), mx(c_en_r, c_enb_f)) - c_clk4_r)

* A held output must not move on an edge that it does not own: the largest
* excursion, in % of vdd, of s_vcm high over rst -> can (11, 21 ns), s_in
* high over trk -> lat (16, 26 ns), eq and chr high and fb low over
* rst -> can with oc = 0 (21 ns), s_in low over rst -> can, s_vcm low over
* trk -> lat.
meas tran k1 min v(s_vcm) from=10.9n to=12.5n
meas tran k2 min v(s_vcm) from=20.9n to=22.5n
meas tran k3 min v(s_in) from=15.9n to=17.5n
meas tran k4 min v(s_in) from=25.9n to=27.5n
meas tran k5 min v(eq) from=20.9n to=22.5n
meas tran k6 min v(chr) from=20.9n to=22.5n
meas tran k7 max v(fb) from=20.9n to=22.5n
meas tran k8 max v(s_in) from=10.9n to=12.5n
meas tran k9 max v(s_vcm) from=15.9n to=17.5n
let glitch_pct = 0
foreach k k1 k2 k3 k4 k5 k6
  let tmp = 100*(1 - $k/(2*vh))
  let glitch_pct = mx(glitch_pct, tmp)
end
foreach k k7 k8 k9
  let tmp = 100*$k/(2*vh)
  let glitch_pct = mx(glitch_pct, tmp)
end

* speed: follows the pin in reset, holds from the release to the first
* boundary (clk4 held to 6 ns), then takes the pin (0) at 18.5 ns
meas tran s1 find v(spd_r) at=0.9n
meas tran s2 find v(spd_r) at=2.9n
meas tran s3 find v(spd_r) at=5.9n
meas tran s4 find v(spd_r) at=18.4n
meas tran s5 find v(spd_r) at=19.5n
let spd_errors = (s1 gt vh) + (s2 lt vh) + (s3 lt vh) + (s4 lt vh) + (s5 gt vh)
if spd_errors > 0
  echo "ERROR: phases: spd_r is wrong: $&s1 $&s2 $&s3 $&s4 $&s5 V at 0.9 2.9 5.9 18.4 19.5 ns"
end

if nfail > 0
  echo "ERROR: phases: $&nfail edges not found; the gaps fail"
  let gap_min_ps = -1
end
echo "gap_min_ps = $&gap_min_ps"
echo "lat_sr_delay_ps = $&lat_sr_delay_ps"
echo "lat_sr_delay0_ps = $&lat_sr_delay0_ps"
echo "clk_lat_ps = $&clk_lat_ps"
echo "clk_latdrv_ps = $&clk_latdrv_ps"
echo "clk_qclk_ps = $&clk_qclk_ps"
echo "p_uw = $&p_uw"
echo "clk_fb_ps = $&clk_fb_ps"
echo "fb_on_ns = $&fb_on_ns"
echo "clk_sin_ps = $&clk_sin_ps"
echo "glitch_pct = $&glitch_pct"
echo "spd_errors = $&spd_errors"
.endc

.end
