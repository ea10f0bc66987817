devices: largest voltage across two terminals of any mosfet of the core, both bands at codes 0 and 31
.include spice/vinmode.sp

vdd vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 1k

* the whole analog top, loaded as in the coverage bench
xdut vdd 0 en even_on odd_on b4 b3 b2 b1 b0 lo_p lo_n pre vinmode
xloadp lo_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xloadn lo_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
rpre pre pre_in 1k
cpre pre_in 0 5f

* logic outputs through 1 kohm
vev ev 0 0
vod od 0 0
rev ev even_on 1k
rod od odd_on 1k
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
rc4 c4 b4 1k
rc3 c3 b3 1k
rc2 c2 b2 1k
rc1 c1 b1 1k
rc0 c0 b0 1k

* inner nets of the core: the drawn core's labels join the schematic path with _
* (xdut.xcore.xpol_even_off for xdut.xcore.xpol.even_off). signoff renames such paths only
* below an instance of the extracted cell in the deck itself, and here the core sits inside
* vinmode, so the deck picks the form: with --schematic, add --at core_schematic=1
.param core_schematic=0
.csparam probe_dots = {core_schematic}

* start: 0.3 pC into core a's tank from the operating point, as in the coverage bench
ikick xdut.an xdut.ap pwl(0 0 10p 3m 110p 3m 120p 0)
.options klu

.control
set num_threads=1

* every mosfet of vinmode_core as block, name, d g s b, on the short net names set below.
* at codes 0 and 31 every unit is in the same state on the same tank, so the plates of
* unit xu0, the one labelled in the drawn core, stand for every bit's; each bit keeps its
* own gate line, whose load and kick differ
set devices = ( pair xgma.xm1 ap an vss vss pair xgma.xm2 an ap vss vss pair xgmb.xm1 bp bn vss vss pair xgmb.xm2 bn bp vss vss )
set devices = ( $devices polsw xpol.xie even_off even_on vss vss polsw xpol.xpe even_off even_on vdd vdd )
set devices = ( $devices polsw xpol.xio odd_off odd_on vss vss polsw xpol.xpo odd_off odd_on vdd vdd )
set devices = ( $devices polsw xpol.xne1 ap even_on bp vss polsw xpol.xpe1 ap even_off bp vdd )
set devices = ( $devices polsw xpol.xne2 an even_on bn vss polsw xpol.xpe2 an even_off bn vdd )
set devices = ( $devices polsw xpol.xno1 ap odd_on bn vss polsw xpol.xpo1 ap odd_off bn vdd )
set devices = ( $devices polsw xpol.xno2 an odd_on bp vss polsw xpol.xpo2 an odd_off bp vdd )
set devices = ( $devices bias xbias.xfe mid even_on vlow vss bias xbias.xfo mid odd_on vlow vss )
set devices = ( $devices bank xbanka.xin0 abb0 b0 vlow vss bank xbanka.xip0 abb0 b0 vbias vdd bank xbanka.xu0.xsw ax0 b0 ay0 vss )
set devices = ( $devices bank xbanka.xin1 abb1 b1 vlow vss bank xbanka.xip1 abb1 b1 vbias vdd bank xbanka.xu1a.xsw ax0 b1 ay0 vss )
set devices = ( $devices bank xbanka.xin2 abb2 b2 vlow vss bank xbanka.xip2 abb2 b2 vbias vdd bank xbanka.xu2a.xsw ax0 b2 ay0 vss )
set devices = ( $devices bank xbanka.xin3 abb3 b3 vlow vss bank xbanka.xip3 abb3 b3 vbias vdd bank xbanka.xu3_0.xsw ax0 b3 ay0 vss )
set devices = ( $devices bank xbanka.xin4 abb4 b4 vlow vss bank xbanka.xip4 abb4 b4 vbias vdd bank xbanka.xu4_0.xsw ax0 b4 ay0 vss )
set devices = ( $devices bank xbankb.xin0 bbb0 b0 vlow vss bank xbankb.xip0 bbb0 b0 vbias vdd bank xbankb.xu0.xsw bx0 b0 by0 vss )
set devices = ( $devices bank xbankb.xin1 bbb1 b1 vlow vss bank xbankb.xip1 bbb1 b1 vbias vdd bank xbankb.xu1a.xsw bx0 b1 by0 vss )
set devices = ( $devices bank xbankb.xin2 bbb2 b2 vlow vss bank xbankb.xip2 bbb2 b2 vbias vdd bank xbankb.xu2a.xsw bx0 b2 by0 vss )
set devices = ( $devices bank xbankb.xin3 bbb3 b3 vlow vss bank xbankb.xip3 bbb3 b3 vbias vdd bank xbankb.xu3_0.xsw bx0 b3 by0 vss )
set devices = ( $devices bank xbankb.xin4 bbb4 b4 vlow vss bank xbankb.xip4 bbb4 b4 vbias vdd bank xbankb.xu4_0.xsw bx0 b4 by0 vss )
set blocks = ( pair polsw bias bank )

if probe_dots = 1
  set s = "."
else
  set s = "_"
end
set c = xdut.xcore

let vsup = @vdd[dc]
* the running worst lives in variables, which outlive each run's vectors
set device_max_v = 0
set worst = none
set bits = ( 0 1 2 3 4 )
foreach band 0 1
  if $band = 0
    set bname = low
  else
    set bname = high
  end
  foreach code 0 31
    * a fresh circuit for each transient, as in the coverage bench; reset also clears the
    * save list and the bound on time points
    reset
    save vdd xdut.ap xdut.an xdut.bp xdut.bn even_on odd_on b0 b1 b2 b3 b4
    save {$c}.xpol{$s}even_off {$c}.xpol{$s}odd_off {$c}.vbias {$c}.vlow {$c}.xbias{$s}mid
    save {$c}.xbanka{$s}bb0 {$c}.xbanka{$s}bb1 {$c}.xbanka{$s}bb2 {$c}.xbanka{$s}bb3 {$c}.xbanka{$s}bb4
    save {$c}.xbankb{$s}bb0 {$c}.xbankb{$s}bb1 {$c}.xbankb{$s}bb2 {$c}.xbankb{$s}bb3 {$c}.xbankb{$s}bb4
    save {$c}.xbanka{$s}xu0{$s}x {$c}.xbanka{$s}xu0{$s}y {$c}.xbankb{$s}xu0{$s}x {$c}.xbankb{$s}xu0{$s}y
    stop after 5000
    alter vev dc = vsup*(1 - $band)
    alter vod dc = vsup*$band
    alter vc4 dc = vsup*$code/31
    alter vc3 dc = vsup*$code/31
    alter vc2 dc = vsup*$code/31
    alter vc1 dc = vsup*$code/31
    alter vc0 dc = vsup*$code/31
    * the swing settles within 0.2% of its end by 8 ns from the kick: the window is the last 6 ns
    tran 5p 14n 0 5p
    let rows = length(time)
    let reached = time[rows - 1]
    if rows < 2700 | reached < 13.999e-9
      echo "devices: $bname band code $code: the transient stopped at $&reached s after $&rows time points"
      quit 1
    end
    let win = time ge 8n
    * settled: the peak tank swing of the window's two halves agree within 0.5%
    let swing = abs(v(xdut.ap) - v(xdut.an))
    let peak1 = vecmax(swing*win*(time lt 11n))
    let peak2 = vecmax(swing*(time ge 11n))
    if peak1 < 0.1 | abs(peak2/peak1 - 1) > 0.005
      echo "devices: $bname band code $code: tank not settled, peaks $&peak1 and $&peak2 V"
      quit 1
    end
    let low_ap = vecmin(v(xdut.ap) + 10*(1 - win))
    let high_ap = vecmax(v(xdut.ap)*win)
    let low_bp = vecmin(v(xdut.bp) + 10*(1 - win))
    let high_bp = vecmax(v(xdut.bp)*win)
    echo "devices: $bname band code $code: peak differential swing $&peak1 and $&peak2 V; ap $&low_ap to $&high_ap V, bp $&low_bp to $&high_bp V"

    * short net names of the device list
    let vss = 0*time
    let ap = v(xdut.ap)
    let an = v(xdut.an)
    let bp = v(xdut.bp)
    let bn = v(xdut.bn)
    let even_off = v({$c}.xpol{$s}even_off)
    let odd_off = v({$c}.xpol{$s}odd_off)
    let vbias = v({$c}.vbias)
    let vlow = v({$c}.vlow)
    let mid = v({$c}.xbias{$s}mid)
    foreach bit $bits
      let abb{$bit} = v({$c}.xbanka{$s}bb{$bit})
      let bbb{$bit} = v({$c}.xbankb{$s}bb{$bit})
    end
    let ax0 = v({$c}.xbanka{$s}xu0{$s}x)
    let ay0 = v({$c}.xbanka{$s}xu0{$s}y)
    let bx0 = v({$c}.xbankb{$s}xu0{$s}x)
    let by0 = v({$c}.xbankb{$s}xu0{$s}y)

    * each device: its highest terminal minus its lowest at each instant, largest in the window
    let run_max = 0
    set run_worst = none
    foreach block $blocks
      let block_{$block} = 0
    end
    let field = 0
    foreach word $devices
      if field = 0
        set block = $word
      end
      if field = 1
        set device = $word
      end
      if field = 2
        set nd = $word
      end
      if field = 3
        set ng = $word
      end
      if field = 4
        set ns = $word
      end
      if field = 5
        set nb = $word
        let hi = $nd + ($ng - $nd)*($ng gt $nd)
        let hi = hi + ($ns - hi)*($ns gt hi)
        let hi = hi + ($nb - hi)*($nb gt hi)
        let lo = $nd + ($ng - $nd)*($ng lt $nd)
        let lo = lo + ($ns - lo)*($ns lt lo)
        let lo = lo + ($nb - lo)*($nb lt lo)
        let spread = (hi - lo)*win
        let top = vecmax(spread)
        let so_far = block_{$block}
        if top > so_far
          let block_{$block} = top
        end
        if top > run_max
          let run_max = top
          * the instant, and the terminals that are highest and lowest there
          let at = spread ge top
          let t_at = mean(time*at)/mean(at)
          let hi_at = mean(hi*at)/mean(at)
          let lo_at = mean(lo*at)/mean(at)
          let vd = mean($nd*at)/mean(at)
          let vg = mean($ng*at)/mean(at)
          let vs = mean($ns*at)/mean(at)
          set high = "b ($nb)"
          set low = "b ($nb)"
          if vs >= hi_at - 1u
            set high = "s ($ns)"
          end
          if vg >= hi_at - 1u
            set high = "g ($ng)"
          end
          if vd >= hi_at - 1u
            set high = "d ($nd)"
          end
          if vs <= lo_at + 1u
            set low = "s ($ns)"
          end
          if vg <= lo_at + 1u
            set low = "g ($ng)"
          end
          if vd <= lo_at + 1u
            set low = "d ($nd)"
          end
          set run_worst = "xdut.xcore.$device $high at $&hi_at V minus $low at $&lo_at V, $bname band code $code, $&t_at s"
        end
      end
      let field = field + 1
      if field > 5
        let field = 0
      end
    end
    echo "devices: $bname band code $code: largest $&run_max V, on $run_worst"
    if run_max > $device_max_v
      set device_max_v = $&run_max
      set worst = "$run_worst"
    end
    echo "devices: $bname band code $code: largest by block: pairs $&block_pair, polarity switches $&block_polsw, plate bias $&block_bias, banks $&block_bank V"
    let low_off = vecmin(even_off + 10*(1 - win))
    let high_on = vecmax(v(even_on)*win)
    let low_on = vecmin(v(even_on) + 10*(1 - win))
    let high_off = vecmax(even_off*win)
    echo "devices: $bname band code $code: even_on $&low_on to $&high_on V, even_off $&low_off to $&high_off V"
    let low_off = vecmin(odd_off + 10*(1 - win))
    let high_on = vecmax(v(odd_on)*win)
    let low_on = vecmin(v(odd_on) + 10*(1 - win))
    let high_off = vecmax(odd_off*win)
    echo "devices: $bname band code $code: odd_on $&low_on to $&high_on V, odd_off $&low_off to $&high_off V"
    let low_x = vecmin(ax0 + 10*(1 - win))
    let high_x = vecmax(ax0*win)
    let low_b = vecmin(v(b4) + 10*(1 - win))
    let high_b = vecmax(v(b4)*win)
    echo "devices: $bname band code $code: bank a unit xu0 plate x $&low_x to $&high_x V, gate b4 $&low_b to $&high_b V"
    destroy all
  end
end
if $device_max_v <= 0
  echo "devices: no device was measured"
  quit 1
end
echo "devices: worst $worst"
echo "device_max_v = $device_max_v"
.endc
.end
