* Ring oscillator, behavioural
.subckt ring vdd vss ref sel vctrl vbias band3 band2 band1 band0 en n0 n4
.param gunit = 41.3u kvco_rel = 0.5 vmid = 0.85 cnode = 10f
* mux stage
bsel s vss v = 0.5 * (1 + tanh(25 * (v(sel) - 0.9)))
bmux t0 vss v = v(en) > 0.9 ? v(vdd) * 0.5 * (1 - tanh(25 * (v(s) * v(ref) + (1 - v(s)) * v(n4) - 0.9))) : 0
bg0 t0 n0 i = (v(t0) - v(n0)) * gunit * (1 + kvco_rel * (v(vctrl) - vmid))
c0 n0 vss {cnode}
* starved stages
bt1 t1 vss v = v(vdd) * 0.5 * (1 - tanh(25 * (v(n0) - 0.9)))
bg1 t1 n1 i = (v(t1) - v(n1)) * gunit * (1 + kvco_rel * (v(vctrl) - vmid))
c1 n1 vss {cnode}
bt2 t2 vss v = v(vdd) * 0.5 * (1 - tanh(25 * (v(n1) - 0.9)))
bg2 t2 n2 i = (v(t2) - v(n2)) * gunit * (1 + kvco_rel * (v(vctrl) - vmid))
c2 n2 vss {cnode}
bt3 t3 vss v = v(vdd) * 0.5 * (1 - tanh(25 * (v(n2) - 0.9)))
bg3 t3 n3 i = (v(t3) - v(n3)) * gunit * (1 + kvco_rel * (v(vctrl) - vmid))
c3 n3 vss {cnode}
bt4 t4 vss v = v(vdd) * 0.5 * (1 - tanh(25 * (v(n3) - 0.9)))
bg4 t4 n4 i = (v(t4) - v(n4)) * gunit * (1 + kvco_rel * (v(vctrl) - vmid))
c4 n4 vss {cnode}
.ends ring
