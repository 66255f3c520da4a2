* Thalm multiplying DLL
.subckt thalm vdd vss ref_in clk600 clk200
+ band3 band2 band1 band0 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
+ bias_en ring_en inj_en rst_n cmp_en pump_en hold_n preset_en
+ early in_window ref_lost vctrl

* bias and reference path
xbias vdd vss bias_en ibias vbias bias
xrefbuf vdd vss ref_in vctrl vbias band3 band2 band1 band0 ref refbuf
xrefdet vdd vss ref refg fbg ibias miss rst_n ref_lost ref_ok refdet

* oscillator, taps and divider
xring vdd vss ref sel vctrl vbias band3 band2 band1 band0 ring_en n0 n4 ring
xtap vdd vss n0 clk tapbuf
xdivider vdd vss clk n4 rst_n inj_on div3 fb sel divider
xbuf600 vdd vss clk clk600 buffer
xbuf200 vdd vss div3 clk200 buffer

* detector
xcmpsync vdd vss ref cmp_en cmp_on cmpsync
xrefgate vdd vss ref cmp_on vdd refg gate
xfbgate vdd vss n4 sel cmp_on fbg gate
xpfd vdd vss refg fbg ibias up dn upb dnb miss pfd
xarbiter vdd vss refg fbg early arbiter
xlockwin vdd vss refg fbg vbias in_window lockwin

* lost reference opens hold, stops the pump and frees the ring
xgpump vdd vss pump_en ref_ok vdd pump_on gate
xghold vdd vss hold_n ref_ok vdd hold_on gate
xginj vdd vss inj_en ref_ok vdd inj_on gate

* pump, hold switch and loop filter
xpump vdd vss up dn upb dnb pump_on hold_on trim4 trim3 trim2 trim1 trim0 ibias vpump vctrl vguard pump
xhold vdd vss vpump vctrl hold_on vguard hold
xpreset vdd vss code4 code3 code2 code1 code0 preset_en vctrl preset
xcloop vctrl vss cloop
.ends thalm
