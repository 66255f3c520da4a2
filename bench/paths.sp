Mux and gate path skew bench

.include ../circuit/starve.spice
.include ../circuit/ring.spice
.include ../circuit/refbuf.spice
.include ../circuit/refdet.spice
.include ../circuit/tapbuf.spice
.include ../circuit/buffer.spice
.include ../circuit/bias.spice
.include ../circuit/gate.spice
.include ../circuit/pfd.spice
.include ../circuit/arbiter.spice
.include ../circuit/lockwin.spice

.param vctl=0.85 bit3=1 bit2=0 bit1=0 bit0=0
.param inject=0 tsel=20n tunsel=21n tinj=22n

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Band bits, enables and gate levels from register stand-ins
vb3 b3in 0 {bit3*vdd}
vb2 b2in 0 {bit2*vdd}
vb1 b1in 0 {bit1*vdd}
vb0 b0in 0 {bit0*vdd}
xb3 b3in vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xb2 b2in vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xb1 b1in vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xb0 b0in vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
ven enin 0 pwl(0 0 0.5n 0 0.55n {vdd})
xen enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vcmp cmpin 0 {vdd}
xcmp cmpin vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
vbiasen biasin 0 {vdd}
xbiasen biasin vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias vdd vss bias_en ibias vbias bias

* Control voltage through about 10 kOhm
vctl vctlin 0 {vctl}
xrctl vctlin vctrl vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8

* Reference through a kit buffer into refbuf
* refbuf inverts, so ref rises on each falling input edge. The edge at 1.5 ns times
* refbuf while the ring starts. ref falls half a reference period before tinj, where the
* injected edge comes in a skew run.
vrefin refsrc 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 {tinj-10n} 0 {tinj-10n+100p} {vdd}
+ {tinj} {vdd} {tinj+100p} {vdd*(1-inject)})
xrefin refsrc vss vss vdd vdd refin sky130_fd_sc_hd__buf_2
xrefbuf vdd vss refin vctrl vbias band3 band2 band1 band0 ref refbuf
xrefdet vdd vss ref refg fbg ibias miss vdd ref_lost ref_ok refdet
cl_lost ref_lost vss 5f

* Raise sel before one natural edge as the divider does before an injection
vsel selsrc 0 pwl(0 0 {tsel} 0 {tsel+100p} {vdd*inject} {tunsel} {vdd*inject} {tunsel+100p} 0)
xsel selsrc vss vss vdd vdd sel sky130_fd_sc_hd__buf_2

* Ring with its tap buffer, output buffer and divider-input load
xring vdd vss ref sel vctrl vbias band3 band2 band1 band0 en n0 n4 ring
xtap vdd vss n0 clk tapbuf
xbuf600 vdd vss clk clk600 buffer
cl600 clk600 vss 0.2p
cw_clk clk vss 10f $ divider input estimate

* Gates into the detector, arbiter and lock window
xrefgate vdd vss ref cmp_en vdd refg gate
xfbgate vdd vss n4 sel cmp_en fbg gate
xpfd vdd vss refg fbg ibias up dn upb dnb miss pfd
cl_up up vss 8f
cl_upb upb vss 8f
cl_dn dn vss 8f
cl_dnb dnb vss 8f
xarb vdd vss refg fbg early arbiter
xwin vdd vss refg fbg vbias in_window lockwin
cl_early early vss 5f
cl_win in_window vss 5f

.control
shell 'date +%s.%N > wall_start.txt'
let vmid = 0.85
let target = 600e6
* sel rises selwait after n0's rise (selfromn4 = 0, a divider that gates clk into sel) or
* after n4's fall (selfromn4 = 1, a divider that takes sel's rise from n4)
let selwait = 0
let selfromn4 = 0

* Keep the state in vectors made before the first run, so they outlive each plot
let fband = vector(16)*0 - 1
let lo = 0
let hi = 15
let below = -1
let above = 16
let walk = 11
let stage = 1
let band = 0
let vrun = vmid
let inject = 0
let lband = -1
let lvctl = vmid
let caseno = 0
let caseband = vector(3)
let casevctl = vector(3)
let period = 0
let tnat = 0
let tsel = 40n
let tunsel = 41n
let tinj = 42n
let tmax = 20p
let tstop = 13n
let runs = 0
let skew = vector(3)
let aligned = 0
let refined = 0
let slope = 0
echo "# band vctrl_v error_ps mux_diff_ps gate_diff_ps stage_diff_ps" > paths.txt

* Stages: 1 band search, 2 neighbours, 3 tuning slope, 4 free run of a case, 5 injection of a case
while stage > 0
  let runs = runs + 1
  if runs > 24
    echo "paths: more runs than the search allows, no figures"
    quit
  end

  * Choose the band and vctrl of this run
  let inject = 0
  let tmax = 20p
  let tstop = 30n
  if stage eq 1
    let band = walk
    let vrun = vmid
  end
  if stage eq 2
    let band = lo - 1
    if fband[lo] < 0
      let band = lo
    end
    let vrun = vmid
  end
  if stage eq 3
    let band = lband
    let vrun = vmid + 0.1
  end
  if stage eq 4
    let band = caseband[caseno]
    let vrun = casevctl[caseno]
    let tstop = 32n
  end
  if stage eq 5
    let inject = 1
    let tmax = 10p
    let tstop = tunsel + 1n
  end

  * Set the bits and run
  let x3 = floor(band/8)
  let x2 = floor((band - 8*x3)/4)
  let x1 = floor((band - 8*x3 - 4*x2)/2)
  let x0 = band - 8*x3 - 4*x2 - 2*x1
  alterparam bit3 = $&x3
  alterparam bit2 = $&x2
  alterparam bit1 = $&x1
  alterparam bit0 = $&x0
  alterparam vctl = $&vrun
  alterparam inject = $&inject
  alterparam tsel = $&tsel
  alterparam tunsel = $&tunsel
  alterparam tinj = $&tinj
  * Search and free runs take steps of up to 20 ps, the skew runs 10 ps
  reset
  tran 5p $&tstop 0 $&tmax
  let vh = 0.5*v(vdd)[0]
  let vlo = 0.2*v(vdd)[0]
  let vhi = 0.8*v(vdd)[0]
  let now = stage

  * Free run: period and the edges an injection would use
  * Time the ring from 24 ns on, because its starving lines settle for about 30 ns after en.
  if now < 5
    meas tran ta when v(n0)=$&vh rise=1 td=24n
    meas tran tb when v(n0)=$&vh rise=2 td=24n
    let period = tb - ta
    let fring = 1/period
    echo "paths: band $&band runs at $&fring Hz at $&vrun V"
  end
  * Walk towards the lowest band that reaches 600 MHz, from a guess made with the first run
  * Each band is about 8.5 % faster than the one below it.
  if now eq 1
    let fband[band] = fring
    if fring < target
      let below = band
      let walk = below + 1
    else
      let above = band
      let walk = above - 1
    end
    if runs eq 1
      let walk = ceil(band + ln(target/fring)/ln(1.085))
      if fring >= target
        let walk = walk - 1
      end
      if walk < below + 1
        let walk = below + 1
      end
      if walk > above - 1
        let walk = above - 1
      end
    end
    if above eq below + 1 or below eq 15 or above eq 0
      let lo = above
      if below eq 15
        let lo = 15
      end
      let hi = lo
      let stage = 2
    end
  end
  if now eq 2
    let fband[band] = fring
  end

  * Take the neighbour nearer 600 MHz once both are known
  if stage eq 2
    let known = 1
    if fband[lo] < 0
      let known = 0
    end
    if lo > 0
      if fband[lo - 1] < 0
        let known = 0
      end
    end
    if known > 0
      let lband = lo
      if lo > 0
        if abs(fband[lo - 1] - target) < abs(fband[lo] - target)
          let lband = lo - 1
        end
      end
      let stage = 3
    end
  end

  * Aim the loop's case at 600 MHz from the tuning slope
  if now eq 3
    let slope = (fring - fband[lband])/0.1
    let lvctl = vmid + (target - fband[lband])/slope
    if lvctl < 0.5
      let lvctl = 0.5
    end
    if lvctl > 1.2
      let lvctl = 1.2
    end
    echo "paths: loop band $&lband, $&slope Hz/V, 600 MHz near $&lvctl V"
    let caseband[0] = lband
    let casevctl[0] = lvctl
    let caseband[1] = 0
    let casevctl[1] = 1.2
    let caseband[2] = 15
    let casevctl[2] = 0.5
    let caseno = 0
    let stage = 4
  end

  * Move the loop's case once more onto 600 MHz, since the slope bends over the window
  if now eq 4
    if caseno eq 0 and refined eq 0
      if abs(fring/target - 1) > 0.005
        let lvctl = lvctl + (target - fring)/slope
        let casevctl[0] = lvctl
        let refined = 1
        let now = 0
      end
    end
  end

  * Time sel and the reference from the free run
  if now eq 4
    meas tran tdref when v(ref)=$&vh rise=1 td=1.5n
    meas tran tn4 when v(n4)=$&vh rise=1 td=$&tb
    let tlast = ta + 0.5*period
    meas tran tn4f when v(n4)=$&vh fall=1 td=$&tlast
    let delay = tdref - 1.55n
    let tnat = ta
    let tsel = tb + selwait
    if selfromn4 eq 1
      let tsel = tn4f + selwait
    end
    let tinj = tn4 - delay - 50p
    let tunsel = tn4 + 300p
    let stage = 5
  end

  * Time both paths from n3's edge, which sel does not load
  if now eq 5
    meas tran t_ref when v(ref)=$&vh rise=1 td=$&tsel
    meas tran t_n0i when v(n0)=$&vh fall=1 td=$&tsel
    meas tran t_refg when v(refg)=$&vh rise=1 td=$&tsel
    meas tran t_n3i when v(xring.n3)=$&vh fall=1 td=$&tsel
    meas tran t_n4i when v(n4)=$&vh rise=1 td=$&tsel
    meas tran t_fbgi when v(fbg)=$&vh rise=1 td=$&tsel
    meas tran t_n3n when v(xring.n3)=$&vh fall=1 td=$&tnat
    meas tran t_n4n when v(n4)=$&vh rise=1 td=$&tnat
    meas tran t_n0n when v(n0)=$&vh fall=1 td=$&t_n4n
    meas tran slew_ref trig v(ref) val=$&vlo rise=1 td=$&tsel targ v(ref) val=$&vhi rise=1 td=$&tsel
    meas tran slew_n4i trig v(n4) val=$&vlo rise=1 td=$&tsel targ v(n4) val=$&vhi rise=1 td=$&tsel
    meas tran slew_n4n trig v(n4) val=$&vlo rise=1 td=$&tnat targ v(n4) val=$&vhi rise=1 td=$&tnat
    let tpre = t_ref - 100p
    meas tran n0_inj find v(n0) at=$&tpre
    let tpre = t_n4n - 100p
    meas tran n0_nat find v(n0) at=$&tpre
    let mux_diff = 1e12*((t_n0i - t_ref) - (t_n0n - t_n4n))
    let gate_diff = 1e12*((t_refg - t_ref) - (t_fbgi - t_n4i))
    let stage_diff = 1e12*((t_n4n - t_n3n) - (t_n4i - t_n3i))
    let err_ps = mux_diff - gate_diff - stage_diff
    let early_ps = 1e12*(t_n4i - t_ref)
    let slew_ref = 1e12*slew_ref
    let slew_n4i = 1e12*slew_n4i
    let slew_n4n = 1e12*slew_n4n
    echo "paths: band $&band at $&vrun V, ref $&early_ps ps ahead of n4, slews ref $&slew_ref n4 $&slew_n4i (injected) $&slew_n4n (natural) ps"
    echo "paths: band $&band error $&err_ps ps = mux $&mux_diff - gate $&gate_diff - stage $&stage_diff"
    echo "paths: n0 at $&n0_inj V 100 ps before the reference, $&n0_nat V 100 ps before a natural edge"

    * Repeat up to twice with the reference moved onto n4, as the locked loop has it
    * The injected edge moves by about 0.2 ps for each ps that the reference leads n4,
    * so the reference must land within 5 ps of n4 for a figure good to about 1 ps.
    if abs(early_ps) > 5 and aligned < 2
      let tinj = tinj + early_ps*1e-12
      let aligned = aligned + 1
    else
      if abs(early_ps) > 5
        echo "paths: band $&band reference still $&early_ps ps off n4 after two repeats, no figures"
        quit
      end
      echo "$&band $&vrun $&err_ps $&mux_diff $&gate_diff $&stage_diff" >> paths.txt
      let skew[caseno] = err_ps
      let caseno = caseno + 1
      let aligned = 0
      let stage = 4
      if caseno > 2
        let stage = 0
      end
    end
  end
  destroy all
end

* Case figures; the worst of them is taken from paths.txt
let loop_band = lband
let loop_vctrl = lvctl
let error_loop_ps = skew[0]
let error_band0_ps = skew[1]
let error_band15_ps = skew[2]
print loop_band loop_vctrl error_loop_ps error_band0_ps error_band15_ps
shell 'date +%s.%N > wall_end.txt'
.endc

.end
