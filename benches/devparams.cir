* Bench: kit device parameters for the hand analysis (docs/hand-analysis.md).
*
* Each device of the sizing table is biased where it sits in the comparator
* during evaluation; the PSP operating-point values (gm, ids, vth, capacitances)
* are printed with `print`, and the input pair's cut-off source voltage V_s,f is
* found by a DC sweep of the common source.  Sizes come in as parameters
* (unhardened totals) from corner.inc.
.include corner.inc
.param vcm=0.7
* I_cut = 0.5 uA: discharges a ~10 fF drain by only 0.1 V over the 2 ns evaluation.

VDD vdd 0 {vdd}
* input device at the start of integration: source at 0, drain at VDD
VG  g 0 {vcm}
VSI si 0 0
XMIN vdd g si 0 sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
* the same device with its common source swept: the pair stops at V_s,f
VSS2 s2 0 0
VDD2 d2 0 {vdd-0.3}
XMCUT d2 g s2 0 sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
* drain reset PMOS, off during evaluation, drain on the preamplifier drain
VDI di 0 {vdd-0.3}
XMRST di vdd vdd vdd sg13_lv_pmos w={w_rst} l={l_rst} ng=1
* latch input PMOS: its gate is on the preamplifier drain
XMLIN vdd di vdd vdd sg13_lv_pmos w={w_lin} l={l_lin} ng={ng_lin}
* latch input PMOS turn-on: gate swept down from VDD, drain at VDD/2
VGL gl 0 {vdd}
VDL dl 0 {vdd/2}
XMLON dl gl vdd vdd sg13_lv_pmos w={w_lin} l={l_lin} ng={ng_lin}
* tail capacitor: gate on VDD, channel on the tail node at 0.1 V
VT vt 0 0.1
XMCT vt vdd vt 0 sg13_lv_nmos w={w_ct} l={l_ct} ng=1
* tail switch M5 (gate CLK = VDD): a long device that limits the current the pair integrates
* with; source on the tail (0.1 V), drain on the common source (0.3 V)
VT5 t5 0 0.1
VS5 s5 0 0.3
XM5 s5 vdd t5 0 sg13_lv_nmos w={w_m5} l={l_m5} ng=1

.control
op
print @n.xmin.nsg13_lv_nmos[gm] @n.xmin.nsg13_lv_nmos[ids] @n.xmin.nsg13_lv_nmos[vth]
let in_gm = @n.xmin.nsg13_lv_nmos[gm]
let in_id = @n.xmin.nsg13_lv_nmos[ids]
let in_vth = @n.xmin.nsg13_lv_nmos[vth]
let in_cdd = @n.xmcut.nsg13_lv_nmos[cjd] + @n.xmcut.nsg13_lv_nmos[cgdol]
let rst_cdd = @n.xmrst.nsg13_lv_pmos[cjd] + @n.xmrst.nsg13_lv_pmos[cgdol]
let lin_cgg = @n.xmlin.nsg13_lv_pmos[cgg] + @n.xmlin.nsg13_lv_pmos[cgsol] + @n.xmlin.nsg13_lv_pmos[cgdol]
let ct_c = @n.xmct.nsg13_lv_nmos[cgg] + @n.xmct.nsg13_lv_nmos[cgsol] + @n.xmct.nsg13_lv_nmos[cgdol]
let m5_id = @n.xm5.nsg13_lv_nmos[ids]
print in_gm in_id in_vth in_cdd rst_cdd lin_cgg ct_c m5_id
let ihalf = -m5_id/2
set ih = "$&ihalf"
dc VSS2 0 0.6 0.002
meas dc vs_f when i(VDD2)=-0.5u cross=1
* the input devices (one side, whole width) at half the tail current: where they integrate
meas dc vs_i when i(VDD2)=$ih cross=1
set vsi = "$&vs_i"
alter VSS2 dc = $vsi
op
let li_gm = @n.xmcut.nsg13_lv_nmos[gm]
let li_id = @n.xmcut.nsg13_lv_nmos[ids]
print li_gm li_id
dc VGL 1.32 0 -0.002
meas dc lin_on when i(VDL)=0.5u cross=1
let lin_vt = v(vdd)[0] - lin_on
print lin_vt
.endc
.end
