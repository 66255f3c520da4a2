* Preset DAC, behavioural
.subckt preset vdd vss code4 code3 code2 code1 code0 en vctrl
btap tap vss v = 0.5 + 0.7 / 31 * ((v(code4) > 0.9) * 16 + (v(code3) > 0.9) * 8 + (v(code2) > 0.9) * 4 + (v(code1) > 0.9) * 2 + (v(code0) > 0.9))
bsw tap vctrl i = v(en) > 0.9 ? (v(tap) - v(vctrl)) / 2k : 0
.ends preset
