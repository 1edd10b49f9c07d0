* uglis sky130_fd_sc_hd__dfxtp_2 ss_025C_1v80 nominal
.param mc_seed=0
.param offset_x4=0
.param offset_x21=0
.param offset_x25=0
.param length_a_27_47=0.15
.param length_clk=0.15
.lib "models.lib" ss
.temp 25.0
.options method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16

.subckt sky130_fd_sc_hd__dfxtp_2 CLK D VGND VNB VPB VPWR Q
voffset_x4 x4_gate CLK dc {offset_x4}
X4 VPWR x4_gate a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l={length_clk}
voffset_x21 x21_gate a_27_47 dc {offset_x21}
X21 a_193_47 x21_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l={length_a_27_47}
voffset_x25 CLK x25_gate dc {offset_x25}
X25 VGND x25_gate a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l={length_clk}
Cw5 CLK a_27_47 2.1718e-16
.ends sky130_fd_sc_hd__dfxtp_2

vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
xdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_2
cload_q q 0 1e-15
.end
