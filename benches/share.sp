share network with three ci banks at ci/cs = 8, trim 16

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlow lowsrc 0 {vrefl}
rlow lowsrc vrefl 50
xlowdec vrefl 0 cap_cmim w=81.596u l=81.596u

* phases, 40 ns sample, 0.5 ns gaps
vp1e p1e 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 9.4n 40n)
vp1eb p1eb 0 pulse({vdd} 0 0.2n 0.1n 0.1n 9.4n 40n)
vp2 p2 0 pulse(0 {vdd} 10.2n 0.1n 0.1n 9.4n 40n)
vp2b p2b 0 pulse({vdd} 0 10.2n 0.1n 0.1n 9.4n 40n)
vp3 p3 0 pulse(0 {vdd} 20.2n 0.1n 0.1n 9.4n 40n)
vp3b p3b 0 pulse({vdd} 0 20.2n 0.1n 0.1n 9.4n 40n)
vp4 p4 0 pulse(0 {vdd} 30.2n 0.1n 0.1n 9.4n 40n)
vp4b p4b 0 pulse({vdd} 0 30.2n 0.1n 0.1n 9.4n 40n)
xd1e phi1e p1e vdd 0 sg13g2_buf_4
xd1eb phi1e_b p1eb vdd 0 sg13g2_buf_4
xd2 phi2 p2 vdd 0 sg13g2_buf_4
xd2b phi2_b p2b vdd 0 sg13g2_buf_4
xd3 phi3 p3 vdd 0 sg13g2_buf_4
xd3b phi3_b p3b vdd 0 sg13g2_buf_4
xd4 phi4 p4 vdd 0 sg13g2_buf_4
xd4b phi4_b p4b vdd 0 sg13g2_buf_4

* reset for the first two samples, dropped at the start of phase 3
vrst rstin 0 pwl(0 {vdd} 60.2n {vdd} 60.3n 0)
xdrst cireset rstin vdd 0 sg13g2_buf_1

* bus: 1 pf set in phase 1 through a transmission gate, one level a sample
* Every ci takes a full-scale rising step in samples 2 to 4 and a falling one in samples 5 to 7.
vbus busset 0 pwl(0n 1 180n 1 181n 0.2 340n 0.2 341n 0.6 380n 0.6 381n 1 420n 1 421n 0.4 540n 0.4 541n 0.8)
rbus busset busdrive 50
xpn busdrive phi1e bus 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpp busdrive phi1e_b bus vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcs buscap 0 cap_cmim w=25.767u l=25.767u
vsbus buscap bus 0

* ci presets from sample 3 on, each bank through the three phases ahead of its share
vpre1 prein1 0 pulse(0 {vdd} 100.5n 0.1n 0.1n 28.8n 40n)
vpre2 prein2 0 pulse(0 {vdd} 110.5n 0.1n 0.1n 28.8n 40n)
vpre3 prein3 0 pulse(0 {vdd} 120.5n 0.1n 0.1n 28.8n 40n)
xdpre1 preset1 prein1 vdd 0 sg13g2_buf_1
xdpre2 preset2 prein2 vdd 0 sg13g2_buf_1
xdpre3 preset3 prein3 vdd 0 sg13g2_buf_1
xdpreb1 preset1_b preset1 vdd 0 sg13g2_inv_1
xdpreb2 preset2_b preset2 vdd 0 sg13g2_inv_1
xdpreb3 preset3_b preset3 vdd 0 sg13g2_inv_1
vset1 set1 0 pwl(0n 0.2 90.5n 0.2 91.5n 1 210.5n 1 211.5n 0.2 330.5n 0.2 331.5n 0.6 370.5n 0.6 371.5n 1 410.5n 1 411.5n 0.2 450.5n 0.2 451.5n 0.4 530.5n 0.4 531.5n 0.6 570.5n 0.6 571.5n 0.8 650.5n 0.8 651.5n 1 690.5n 1 691.5n 0.8)
vset2 set2 0 pwl(0n 0.2 140.5n 0.2 141.5n 1 260.5n 1 261.5n 0.2 340.5n 0.2 341.5n 0.6 380.5n 0.6 381.5n 1 420.5n 1 421.5n 0.4 460.5n 0.4 461.5n 0.2 500.5n 0.2 501.5n 0.4 540.5n 0.4 541.5n 0.8 580.5n 0.8 581.5n 0.6 620.5n 0.6 621.5n 0.8 700.5n 0.8 701.5n 1 740.5n 1 741.5n 0.8)
vset3 set3 0 pwl(0n 0.2 190.5n 0.2 191.5n 1 310.5n 1 311.5n 0.2 350.5n 0.2 351.5n 0.6 390.5n 0.6 391.5n 1 430.5n 1 431.5n 0.4 510.5n 0.4 511.5n 0.2 550.5n 0.2 551.5n 0.8 630.5n 0.8 631.5n 0.6 670.5n 0.6 671.5n 0.8 750.5n 0.8 751.5n 1)
rset1 set1 setdrive1 50
rset2 set2 setdrive2 50
rset3 set3 setdrive3 50
xsn1 setdrive1 preset1 bank1 0 sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsp1 setdrive1 preset1_b bank1 vdd sg13_lv_pmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsn2 setdrive2 preset2 bank2 0 sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsp2 setdrive2 preset2_b bank2 vdd sg13_lv_pmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsn3 setdrive3 preset3 bank3 0 sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsp3 setdrive3 preset3_b bank3 vdd sg13_lv_pmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* ratio 8, trim 16
vhigh highin 0 {vdd}
vzero zeroin 0 0
xdhigh high highin vdd 0 sg13g2_buf_1
xdzero zero zeroin vdd 0 sg13g2_buf_1

* device under test
xshare bus ci1 ci2 ci3 phi1e phi2 phi2_b phi3 phi3_b phi4 phi4_b cireset vrefl vdd 0 ennaf_share
vsci1 bank1 ci1 0
vsci2 bank2 ci2 0
vsci3 bank3 ci3 0
xci1 bank1 high zero zero zero zero zero high vrefl vdd 0 ennaf_cibank
xci2 bank2 high zero zero zero zero zero high vrefl vdd 0 ennaf_cibank
xci3 bank3 high zero zero zero zero zero high vrefl vdd 0 ennaf_cibank creduce=0.374p

* ci3 load: mixer input and comparator input
xmixer bank3 0 cap_cmim w=14.089u l=14.089u
xcomparator bank3 0 cap_cmim w=3.599u l=3.599u

* probe bank for the capacitance table
vprobe probesrc 0 dc 0.6 ac 1
rprobe probesrc probetop 50
vpr8 pr8in 0 0
vpr16 pr16in 0 0
vpt0 pt0in 0 0
vpt1 pt1in 0 0
vpt2 pt2in 0 0
vpt3 pt3in 0 0
vpt4 pt4in 0 0
xdpr8 pr8 pr8in vdd 0 sg13g2_buf_1
xdpr16 pr16 pr16in vdd 0 sg13g2_buf_1
xdpt0 pt0 pt0in vdd 0 sg13g2_buf_1
xdpt1 pt1 pt1in vdd 0 sg13g2_buf_1
xdpt2 pt2 pt2in vdd 0 sg13g2_buf_1
xdpt3 pt3 pt3in vdd 0 sg13g2_buf_1
xdpt4 pt4 pt4in vdd 0 sg13g2_buf_1
xprobe probetop pr8 pr16 pt0 pt1 pt2 pt3 pt4 vrefl vdd 0 ennaf_cibank

* An unselected plate that leakage has pulled to ground, as after a long idle time.
.ic v(xci1.bottom3)=0

.option method=gear reltol=1e-4
* The operating point fails at -20 c with nodes held only by off switches. 100 pa at 1 v
* is far below any charge measured here, but it adds about 4 na to the bank leakage, which
* therefore reads high.
.option rshunt=1e10

.control
set num_threads=1

* ci against ratio and trim, from the admittance at 1 mhz
foreach ratio 4 8 16
  foreach trim 0 16 31
    let r8 = 1.1*($ratio eq 8)
    let r16 = 1.1*($ratio eq 16)
    let msb = 1.1*($trim ge 16)
    let lsb = 1.1*($trim eq 31)
    alter vpr8 dc = $&r8
    alter vpr16 dc = $&r16
    alter vpt4 dc = $&msb
    alter vpt0 dc = $&lsb
    alter vpt1 dc = $&lsb
    alter vpt2 dc = $&lsb
    alter vpt3 dc = $&lsb
    ac lin 1 1meg 1meg
    let c = imag(-i(vprobe)/v(probetop))/(2*pi*1e6)*1e12
    echo cbank_r{$ratio}_t{$trim}_pf = $&c
    set cbank_r{$ratio}_t{$trim} = $&c
    destroy
  end
end

* leakage of one bank with its top at 1.0 v
* Plots are destroyed between runs, so the worst cases are kept in variables.
set bank_leak_na = 0
set leak_r8_na = 0
alter vprobe dc = 1.0
foreach ratio 4 8 16
  foreach trim 0 16 31
    let r8 = 1.1*($ratio eq 8)
    let r16 = 1.1*($ratio eq 16)
    let msb = 1.1*($trim ge 16)
    let lsb = 1.1*($trim eq 31)
    alter vpr8 dc = $&r8
    alter vpr16 dc = $&r16
    alter vpt4 dc = $&msb
    alter vpt0 dc = $&lsb
    alter vpt1 dc = $&lsb
    alter vpt2 dc = $&lsb
    alter vpt3 dc = $&lsb
    op
    let leak = -i(vprobe)*1e9
    echo leakage at ratio $ratio, trim $trim: $&leak na
    if $ratio eq 8
      let worst = max($leak_r8_na, leak)
      set leak_r8_na = $&worst
    end
    if $ratio lt 16
      let worst = max($bank_leak_na, leak)
      set bank_leak_na = $&worst
    end
    destroy
  end
end
alter vprobe dc = 0.6
echo bank_leak_na = $bank_leak_na

save bus bank1 bank2 bank3 ci1 ci2 ci3 vdd phi1e phi2 phi2_b phi3 phi3_b phi4 phi4_b
save i(vsbus) i(vsci1) i(vsci2) i(vsci3)
save xshare.reset xci1.bottom3
save vrefl
foreach k 1 2 3
  save xshare.gate$k xshare.boost$k xshare.plate$k xshare.control$k xshare.guard$k xshare.late$k
end
tran 0.1n 800n

* reset taken in phase 1 of sample 2, ahead of the first share
meas tran trelease when v(xshare.reset)=0.6 fall=1
meas tran tclock when v(phi1e)=0.6 rise=3
meas tran tshare when v(phi2)=0.6 rise=3
let reset_release_ns = (trelease - tclock)*1e9
let reset_to_share_ns = (tshare - trelease)*1e9
meas tran reset_held_v find v(xshare.reset) at=75n
echo reset_release_ns = $&reset_release_ns
echo reset_to_share_ns = $&reset_to_share_ns
echo reset_held_v = $&reset_held_v

* level of each ci 5 ns after the reset opens, less vrefl, after the vrefl node has recovered
* from the kick of the switches; worst of the three, each at ci/cs = 8
let tstep = trelease + 5e-9
let reset_step_mv = 0
foreach k 1 2 3
  meas tran vstep find v(bank$k) at=$&tstep
  meas tran vref find v(vrefl) at=$&tstep
  let rstep = (vstep - vref)*1e3
  echo reset step of ci{$k}: $&rstep mv
  if abs(rstep) gt abs(reset_step_mv)
    let reset_step_mv = rstep
  end
end
echo reset_step_mv = $&reset_step_mv

* plate left at ground by leakage, tied back to the top plate
let drift = v(bank1) - v(xci1.bottom3)
meas tran float_offset_40ns_mv find drift at=40n
let float_offset_40ns_mv = float_offset_40ns_mv*1e3
meas tran float_min_v min v(xci1.bottom3) from=40n to=800n
echo float_offset_40ns_mv = $&float_offset_40ns_mv
echo float_min_v = $&float_min_v

* pole from full-scale rising steps in samples 2, 3 and 4
let pole_min = 1
let pole_max = 0
foreach k 1 2 3
  let t0 = (40*($k+1) + 10*$k + 0.15)*1e-9
  let t1 = t0 + 9.8e-9
  meas tran vb0 find v(bus) at=$&t0
  meas tran vc0 find v(bank$k) at=$&t0
  meas tran vf find v(bank$k) at=$&t1
  let a = (vb0 - vf)/(vb0 - vc0)
  echo pole_ci{$k} = $&a
  let pole_min = min(pole_min, a)
  let pole_max = max(pole_max, a)
end
let pole_spread = pole_max - pole_min
echo pole = $&pole_min
echo pole_spread = $&pole_spread

* full-scale shortfall of ci3 at ratio 8 from leakage alone
* Each bank loses i*t/ci a sample, and the three shares settle ci3 (1 + 2a)/(1 - a) times
* that below the bus.
let droop = $leak_r8_na*1e-9*40e-9/($cbank_r8_t16*1e-12)
let fullscale_low_mv = droop*(1 + 2*pole_min)/(1 - pole_min)*1e3
echo fullscale_low_mv = $&fullscale_low_mv

* net charge a share leaves on bus and ci in samples 8 to 10, negative when taken
let s = 7
foreach level 0p2 0p6 1p0
  let s = s + 1
  let worst = 0
  foreach k 1 2 3
    let t0 = (40*s + 10*$k + 0.15)*1e-9
    let t1 = t0 + 9.8e-9
    meas tran qbus integ i(vsbus) from=$&t0 to=$&t1
    meas tran qci integ i(vsci$k) from=$&t0 to=$&t1
    let q = -(qbus + qci)*1e15
    let q{$k}_{$level} = q
    let qci{$k}_{$level} = -qci
    echo share {$k} at {$level}: $&q fc
    if abs(q) gt abs(worst)
      let worst = q
    end
  end
  echo qinj_{$level}_fc = $&worst
end
let qinj_span_fc = 0
foreach k 1 2 3
  let high = max(max(q{$k}_0p2, q{$k}_0p6), q{$k}_1p0)
  let low = min(min(q{$k}_0p2, q{$k}_0p6), q{$k}_1p0)
  let qinj_span_fc = max(qinj_span_fc, high - low)
end
echo qinj_span_fc = $&qinj_span_fc

* on-resistance of select gate and bottom-plate switch in samples 11 to 19
* The time constant is taken from 30% to 5% of the initial gap, and the series capacitance
* from the charge moved, less that of the equal-level share.
let s = 10
foreach level 0p2 0p6 1p0
  let worst = 0
  foreach k 1 2 3
    let s = s + 1
    let t0 = (40*s + 10*$k + 0.15)*1e-9
    let t3 = t0 + 9.8e-9
    let gap = v(bus) - v(bank$k)
    meas tran d0 find gap at=$&t0
    let upper = 0.3*d0
    let lower = 0.05*d0
    meas tran ta when gap=$&upper td=$&t0
    meas tran tb when gap=$&lower td=$&t0
    meas tran qci integ i(vsci$k) from=$&t0 to=$&t3
    let tau = (tb - ta)/ln(6)
    let ron = tau*d0/(-qci - qci{$k}_{$level})
    echo share {$k} at {$level}: $&ron ohm, time constant $&tau s
    let worst = max(worst, ron)
  end
  echo ron_{$level}_ohm = $&worst
end

* largest oxide voltage of the select and bootstrap devices, thin and thick oxide apart
let vox = 0
let vgb = 0
let vox_thick = 0
foreach p 2 3 4
  let k = $p - 1
  let gate = v(xshare.gate$&k)
  let boost = v(xshare.boost$&k)
  let plate = v(xshare.plate$&k)
  let control = v(xshare.control$&k)
  let guard = v(xshare.guard$&k)
  let late = v(xshare.late$&k)
  let on = v(phi$p)
  let off = v(phi{$p}_b)
  let ci = v(ci$&k)
  let gd = vecmax(abs(gate - v(bus)))
  let gs = vecmax(abs(gate - ci))
  let gb = vecmax(abs(gate))
  echo oxide xmn$&k: gd $&gd gs $&gs gb $&gb
  let vox = max(vox, max(gd, gs))
  let vgb = max(vgb, gb)
  let gd = vecmax(abs(off - v(bus)))
  let gs = vecmax(abs(off - ci))
  let gb = vecmax(abs(off - v(vdd)))
  echo oxide xmp$&k: gd $&gd gs $&gs gb $&gb
  let vox = max(vox, max(gd, gs))
  let vgb = max(vgb, gb)
  let gd = vecmax(abs(gate - boost))
  let gs = vecmax(abs(gate - v(vdd)))
  let gb = vecmax(abs(gate - boost))
  echo oxide xchg$&k: gd $&gd gs $&gs gb $&gb
  let vox = max(vox, max(gd, gs))
  let vgb = max(vgb, gb)
  let gd = vecmax(abs(control - gate))
  let gs = vecmax(abs(control - boost))
  let gb = vecmax(abs(control - boost))
  echo oxide xtop$&k: gd $&gd gs $&gs gb $&gb
  let vox = max(vox, max(gd, gs))
  let vgb = max(vgb, gb)
  let gd = vecmax(abs(on - control))
  let gs = vecmax(abs(on - v(vdd)))
  let gb = vecmax(abs(on - v(vdd)))
  echo oxide xxp$&k, thick: gd $&gd gs $&gs gb $&gb
  let vox_thick = max(vox_thick, max(max(gd, gs), gb))
  let gd = vecmax(abs(on - control))
  let gs = vecmax(abs(on - plate))
  let gb = vecmax(abs(on))
  echo oxide xxk$&k, thick: gd $&gd gs $&gs gb $&gb
  let vox_thick = max(vox_thick, max(max(gd, gs), gb))
  let gd = vecmax(abs(gate - control))
  let gs = vecmax(abs(gate - plate))
  let gb = vecmax(abs(gate))
  echo oxide xxn$&k: gd $&gd gs $&gs gb $&gb
  let vox = max(vox, max(gd, gs))
  let vgb = max(vgb, gb)
  let gd = vecmax(abs(gate - ci))
  let gs = vecmax(abs(gate - plate))
  let gb = vecmax(abs(gate))
  echo oxide xin$&k: gd $&gd gs $&gs gb $&gb
  let vox = max(vox, max(gd, gs))
  let vgb = max(vgb, gb)
  let gd = vecmax(abs(late - plate))
  let gs = vecmax(abs(late))
  let gb = vecmax(abs(late))
  echo oxide xpl$&k: gd $&gd gs $&gs gb $&gb
  let vox = max(vox, max(gd, gs))
  let vgb = max(vgb, gb)
  let gd = vecmax(abs(v(vdd) - gate))
  let gs = vecmax(abs(v(vdd) - guard))
  let gb = vecmax(abs(v(vdd)))
  echo oxide xgp$&k: gd $&gd gs $&gs gb $&gb
  let vox = max(vox, max(gd, gs))
  let vgb = max(vgb, gb)
  let gd = vecmax(abs(off - guard))
  let gs = vecmax(abs(off))
  let gb = vecmax(abs(off))
  echo oxide xgo$&k: gd $&gd gs $&gs gb $&gb
  let vox = max(vox, max(gd, gs))
  let vgb = max(vgb, gb)
end
echo vox_max_v = $&vox
echo vgb_max_v = $&vgb
echo vox_thick_max_v = $&vox_thick
.endc

.end
