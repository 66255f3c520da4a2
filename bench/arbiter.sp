Arbiter and lock window bench

.include ../circuit/gate.spice
.include ../circuit/arbiter.spice
.include ../circuit/lockwin.spice
.include ../circuit/bias.spice

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Bias and enables from register stand-ins
vcmp cmpin 0 {vdd}
xcmp cmpin vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
venb biasin 0 {vdd}
xbiasen biasin vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbias vdd vss bias_en ibias vbias bias

* Clock edges with 200 ps ramps through about 2 kohm of poly, as the ring and refbuf drive them
* Case order in fb error (ps, late positive): -20 20 20 -20 -60 60 -200 200
vref refsrc 0 pwl(
+ 0 0 5900p 0 6100p {vdd} 15900p {vdd} 16100p 0 25900p 0 26100p {vdd} 35900p {vdd} 36100p 0
+ 45900p 0 46100p {vdd} 55900p {vdd} 56100p 0 65900p 0 66100p {vdd} 75900p {vdd} 76100p 0 85900p 0
+ 86100p {vdd} 95900p {vdd} 96100p 0 105900p 0 106100p {vdd} 115900p {vdd} 116100p 0 125900p 0
+ 126100p {vdd} 135900p {vdd} 136100p 0 145900p 0 146100p {vdd} 155900p {vdd} 156100p 0)
vn4 n4src 0 pwl(
+ 0 0 880p 0 1080p {vdd} 1713p {vdd} 1913p 0 2547p 0 2747p {vdd} 3380p {vdd} 3580p 0 4213p 0
+ 4413p {vdd} 5047p {vdd} 5247p 0 5880p 0 6080p {vdd} 6713p {vdd} 6913p 0 7547p 0 7747p {vdd}
+ 8380p {vdd} 8580p 0 9213p 0 9413p {vdd} 10047p {vdd} 10247p 0 20920p 0 21120p {vdd} 21753p {vdd}
+ 21953p 0 22587p 0 22787p {vdd} 23420p {vdd} 23620p 0 24253p 0 24453p {vdd} 25087p {vdd} 25287p 0
+ 25920p 0 26120p {vdd} 26753p {vdd} 26953p 0 27587p 0 27787p {vdd} 28420p {vdd} 28620p 0 29253p 0
+ 29453p {vdd} 30087p {vdd} 30287p 0 40920p 0 41120p {vdd} 41753p {vdd} 41953p 0 42587p 0 42787p {vdd}
+ 43420p {vdd} 43620p 0 44253p 0 44453p {vdd} 45087p {vdd} 45287p 0 45920p 0 46120p {vdd} 46753p {vdd}
+ 46953p 0 47587p 0 47787p {vdd} 48420p {vdd} 48620p 0 49253p 0 49453p {vdd} 50087p {vdd} 50287p 0
+ 60880p 0 61080p {vdd} 61713p {vdd} 61913p 0 62547p 0 62747p {vdd} 63380p {vdd} 63580p 0 64213p 0
+ 64413p {vdd} 65047p {vdd} 65247p 0 65880p 0 66080p {vdd} 66713p {vdd} 66913p 0 67547p 0 67747p {vdd}
+ 68380p {vdd} 68580p 0 69213p 0 69413p {vdd} 70047p {vdd} 70247p 0 80840p 0 81040p {vdd} 81673p {vdd}
+ 81873p 0 82507p 0 82707p {vdd} 83340p {vdd} 83540p 0 84173p 0 84373p {vdd} 85007p {vdd} 85207p 0
+ 85840p 0 86040p {vdd} 86673p {vdd} 86873p 0 87507p 0 87707p {vdd} 88340p {vdd} 88540p 0 89173p 0
+ 89373p {vdd} 90007p {vdd} 90207p 0 100960p 0 101160p {vdd} 101793p {vdd} 101993p 0 102627p 0
+ 102827p {vdd} 103460p {vdd} 103660p 0 104293p 0 104493p {vdd} 105127p {vdd} 105327p 0 105960p 0
+ 106160p {vdd} 106793p {vdd} 106993p 0 107627p 0 107827p {vdd} 108460p {vdd} 108660p 0 109293p 0
+ 109493p {vdd} 110127p {vdd} 110327p 0 120700p 0 120900p {vdd} 121533p {vdd} 121733p 0 122367p 0
+ 122567p {vdd} 123200p {vdd} 123400p 0 124033p 0 124233p {vdd} 124867p {vdd} 125067p 0 125700p 0
+ 125900p {vdd} 126533p {vdd} 126733p 0 127367p 0 127567p {vdd} 128200p {vdd} 128400p 0 129033p 0
+ 129233p {vdd} 129867p {vdd} 130067p 0 141100p 0 141300p {vdd} 141933p {vdd} 142133p 0 142767p 0
+ 142967p {vdd} 143600p {vdd} 143800p 0 144433p 0 144633p {vdd} 145267p {vdd} 145467p 0 146100p 0
+ 146300p {vdd} 146933p {vdd} 147133p 0 147767p 0 147967p {vdd} 148600p {vdd} 148800p 0 149433p 0
+ 149633p {vdd} 150267p {vdd} 150467p 0)
vsel selsrc 0 pwl(
+ 0 0 5380p 0 5480p {vdd} 6230p {vdd} 6330p 0 25420p 0 25520p {vdd} 26270p {vdd} 26370p 0 45420p 0
+ 45520p {vdd} 46270p {vdd} 46370p 0 65380p 0 65480p {vdd} 66230p {vdd} 66330p 0 85340p 0 85440p {vdd}
+ 86190p {vdd} 86290p 0 105460p 0 105560p {vdd} 106310p {vdd} 106410p 0 125200p 0 125300p {vdd}
+ 126050p {vdd} 126150p 0 145600p 0 145700p {vdd} 146450p {vdd} 146550p 0)
xrref refsrc ref vss sky130_fd_pr__res_high_po_0p35 l=2
xrn4 n4src n4 vss sky130_fd_pr__res_high_po_0p35 l=2
xrsel selsrc sel vss sky130_fd_pr__res_high_po_0p35 l=2
cw_n4 n4 vss 10f $ ring node load estimate
cw_ref ref vss 10f $ ring node load estimate
cw_sel sel vss 5f $ wire estimate

* Gates, arbiter and window detector
xrefgate vdd vss ref cmp_en vdd refg gate
xfbgate vdd vss n4 sel cmp_en fbg gate
* Load the gate outputs with a copy of the detector input stage
xmnpr refgl refg vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmppr refgl refg vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmnpf fbgl fbg vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmppf fbgl fbg vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xarb vdd vss refg fbg early arbiter
xwin vdd vss refg fbg vbias in_window lockwin
cl_early early vss 5f
cl_win in_window vss 5f

.tran 5p 166000p

.control
shell 'date +%s.%N > wall_start.txt'
run
let vh = 0.5*v(vdd)[10]
let ok = 1
* Sample the held bits mid-period
meas tran early_0 find v(early) at=1.6000e-08
meas tran win_0 find v(in_window) at=1.6000e-08
meas tran refg_0 when v(refg)=$&vh rise=1 td=4.0000e-09
meas tran fbg_0 when v(fbg)=$&vh rise=1 td=4.0000e-09
meas tran early_1 find v(early) at=3.6000e-08
meas tran win_1 find v(in_window) at=3.6000e-08
meas tran refg_1 when v(refg)=$&vh rise=1 td=2.4000e-08
meas tran fbg_1 when v(fbg)=$&vh rise=1 td=2.4000e-08
meas tran early_2 find v(early) at=5.6000e-08
meas tran win_2 find v(in_window) at=5.6000e-08
meas tran refg_2 when v(refg)=$&vh rise=1 td=4.4000e-08
meas tran fbg_2 when v(fbg)=$&vh rise=1 td=4.4000e-08
meas tran early_3 find v(early) at=7.6000e-08
meas tran win_3 find v(in_window) at=7.6000e-08
meas tran refg_3 when v(refg)=$&vh rise=1 td=6.4000e-08
meas tran fbg_3 when v(fbg)=$&vh rise=1 td=6.4000e-08
meas tran early_4 find v(early) at=9.6000e-08
meas tran win_4 find v(in_window) at=9.6000e-08
meas tran refg_4 when v(refg)=$&vh rise=1 td=8.4000e-08
meas tran fbg_4 when v(fbg)=$&vh rise=1 td=8.4000e-08
meas tran early_5 find v(early) at=1.1600e-07
meas tran win_5 find v(in_window) at=1.1600e-07
meas tran refg_5 when v(refg)=$&vh rise=1 td=1.0400e-07
meas tran fbg_5 when v(fbg)=$&vh rise=1 td=1.0400e-07
meas tran early_6 find v(early) at=1.3600e-07
meas tran win_6 find v(in_window) at=1.3600e-07
meas tran refg_6 when v(refg)=$&vh rise=1 td=1.2400e-07
meas tran fbg_6 when v(fbg)=$&vh rise=1 td=1.2400e-07
meas tran early_7 find v(early) at=1.5600e-07
meas tran win_7 find v(in_window) at=1.5600e-07
meas tran refg_7 when v(refg)=$&vh rise=1 td=1.4400e-07
meas tran fbg_7 when v(fbg)=$&vh rise=1 td=1.4400e-07
* Check every case against its sign
echo Arbiter bits per case:
let bit = early_0 gt vh
let win = win_0 gt vh
echo case 0 fb error -20 ps: early $&bit in_window $&win
let ok = ok * (bit)
let bit = early_1 gt vh
let win = win_1 gt vh
echo case 1 fb error 20 ps: early $&bit in_window $&win
let ok = ok * ((1 - bit))
let bit = early_2 gt vh
let win = win_2 gt vh
echo case 2 fb error 20 ps: early $&bit in_window $&win
let ok = ok * ((1 - bit))
let bit = early_3 gt vh
let win = win_3 gt vh
echo case 3 fb error -20 ps: early $&bit in_window $&win
let ok = ok * (bit)
let bit = early_4 gt vh
let win = win_4 gt vh
echo case 4 fb error -60 ps: early $&bit in_window $&win
let ok = ok * (bit)
let bit = early_5 gt vh
let win = win_5 gt vh
echo case 5 fb error 60 ps: early $&bit in_window $&win
let ok = ok * ((1 - bit))
let bit = early_6 gt vh
let win = win_6 gt vh
echo case 6 fb error -200 ps: early $&bit in_window $&win
let bit = early_7 gt vh
let win = win_7 gt vh
echo case 7 fb error 200 ps: early $&bit in_window $&win
let early_fb_early = (early_0 gt vh) * (early_3 gt vh) * (early_4 gt vh)
let early_fb_late = (early_1 gt vh) + (early_2 gt vh) + (early_5 gt vh)
let ok_arbiter = ok
let inwin_20ps = (win_0 gt vh) * (win_1 gt vh) * (win_2 gt vh) * (win_3 gt vh)
let inwin_200ps = ((win_6 gt vh) + (win_7 gt vh)) gt 0
meas tran ck_1 when v(xarb.ck)=$&vh rise=1 td=24n
let capture_delay_ps = 1e12 * (ck_1 - fbg_1)

* Take the sense from the 60 ps cases: 1 when early is high for feedback leading
* Later runs make plots of their own, so the search keeps its state in control variables.
let sense = 0
if (early_4 gt vh) and (early_5 lt vh)
  let sense = 1
end
if (early_4 lt vh) and (early_5 gt vh)
  let sense = -1
end
let lead_bit = early_4 gt vh
let lo_gap = fbg_4 - refg_4
let hi_gap = fbg_5 - refg_5
let rail = v(vdd)[10]
set sense = $&sense
set lead_bit = $&lead_bit
set lo_gap = $&lo_gap
set hi_gap = $&hi_gap
set rail = $&rail
set vhalf = $&vh
set lo = -60e-12
set hi = 60e-12
echo arbiter: sense $sense

* Bisect the error at which the decision changes, one pair a run
* Each run holds one pair, ref at 6 ns and n4 offset by the trial error, with sel round n4
* as the divider gives it. The gap is read at the gate outputs, where the detector sees it.
if $sense ne 0
  foreach step 1 2 3 4 5 6 7 8
    let mid = ($lo + $hi)/2
    let n1 = 5.9e-9 + mid
    let n2 = 6.1e-9 + mid
    let n3 = 6.733e-9 + mid
    let n4e = 6.933e-9 + mid
    alter @vref[pwl] = [ 0 0 5.9e-9 0 6.1e-9 $rail 15.9e-9 $rail 16.1e-9 0 ]
    alter @vsel[pwl] = [ 0 0 5.4e-9 0 5.5e-9 $rail 6.25e-9 $rail 6.35e-9 0 ]
    alter @vn4[pwl] = [ 0 0 $&n1 0 $&n2 $rail $&n3 $rail $&n4e 0 ]
    set mid = $&mid
    tran 5p 9n
    meas tran bit_mid find v(early) at=8.5e-9
    meas tran refg_mid when v(refg)=$vhalf rise=1 td=4e-9
    meas tran fbg_mid when v(fbg)=$vhalf rise=1 td=4e-9
    let gap = fbg_mid - refg_mid
    let bit = bit_mid gt $vhalf
    echo arbiter: trial $mid at the gates $&gap early $&bit
    if bit eq $lead_bit
      set lo = $mid
      set lo_gap = $&gap
    else
      set hi = $mid
      set hi_gap = $&gap
    end
    destroy
  end
end
setplot tran1
let flip_ps = 0
if $sense ne 0
  let flip_ps = 1e12 * ($lo_gap + $hi_gap)/2
end
print early_fb_early early_fb_late ok_arbiter inwin_20ps inwin_200ps capture_delay_ps sense flip_ps
shell 'date +%s.%N > wall_end.txt'
.endc

.end
