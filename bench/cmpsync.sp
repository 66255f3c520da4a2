Detector enable retimer bench

.include ../circuit/cmpsync.spice
.include ../circuit/gate.spice

.param tfall=600p

* Supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* Reference as refbuf drives it, its slowest edge, period 20 ns
* ref falls at 10, 30, 50, 70, 90 and 110 ns (mid-swing) and rises 10 ns later.
vref ref 0 pulse({vdd} 0 {10n - tfall/2} {tfall} {tfall} {10n - tfall} 20n)

* Detector enable from a register stand-in
* In period k it rises at ref's fall plus -1.9, -0.7, -0.2, 0, +0.3 and +1.5 ns, and falls
* 3 ns after ref's next rise, with ref high.
vcmp cmpsrc 0 pwl(
+ 0 0 8.1n 0 8.15n {vdd} 23n {vdd} 23.05n 0
+ 29.3n 0 29.35n {vdd} 43n {vdd} 43.05n 0
+ 49.8n 0 49.85n {vdd} 63n {vdd} 63.05n 0
+ 70n 0 70.05n {vdd} 83n {vdd} 83.05n 0
+ 90.3n 0 90.35n {vdd} 103n {vdd} 103.05n 0
+ 111.5n 0 111.55n {vdd} 123n {vdd} 123.05n 0)
xcmp cmpsrc vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* Retimer and both gates, n4 and sel held high in fbgate
xsync vdd vss ref cmp_en cmp_on cmpsync
xrefgate vdd vss ref cmp_on vdd refg gate
xfbgate vdd vss vss vdd cmp_on fbg gate
cpfd refg vss 6f

.control
set num_threads=1
tran 2p 126n 0 20p

* Judge each period from cmp_en's rise to ref's next rise
let half = v(vdd)[0] / 2
let runt = 0
let edges_ok = 1
let on_worst = 0
let off_worst = 0
let k = 0
while k < 6
 let tref = 10n + 20n * k
 let ten = -1
 let ton = -1
 let tgate = -1
 let toff = -1
 let tdis = -1
 let tstart = tref - 2.5n
 meas tran ten when v(cmp_en)=$&half rise=1 td=$&tstart
 meas tran ton when v(cmp_on)=$&half rise=1 td=$&tstart
 let tnext = tref + 10n
 let tquiet = tnext - 1n
 meas tran peak max v(refg) from=$&ten to=$&tquiet
 let early = tnext - 2n
 meas tran tgate when v(refg)=$&half rise=1 td=$&early
 meas tran tdis when v(cmp_en)=$&half fall=1 td=$&tnext
 meas tran toff when v(cmp_on)=$&half fall=1 td=$&tnext
 if ten < 0 or ton < 0 or tgate < 0 or tdis < 0 or toff < 0
  let edges_ok = 0
 else
  if peak > runt
   let runt = peak
  end
  if tgate > tnext + 500p or ton > tquiet
   let edges_ok = 0
  end
  let from = ten
  if tref > ten
   let from = tref
  end
  if ton - from > on_worst
   let on_worst = ton - from
  end
  if toff - tdis > off_worst
   let off_worst = toff - tdis
  end
 end
 echo "cmpsync bench: period $&k, cmp_en at $&ten, cmp_on at $&ton, refg peak $&peak V before ref's rise"
 let k = k + 1
end

let runt_mv = runt * 1000
let on_delay_ps = on_worst * 1e12
let off_delay_ps = off_worst * 1e12
echo "runt_mv = $&runt_mv"
echo "on_delay_ps = $&on_delay_ps"
echo "off_delay_ps = $&off_delay_ps"
echo "edges_ok = $&edges_ok"
quit
.endc

.end
