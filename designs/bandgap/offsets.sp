bandgap offsets: A1 and A2 input-referred offsets and the MP5 to MP4 current ratio in the block
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
* the mc bench's nodeset, the working point at 27 C, where this study runs
.nodeset v(xdut.vbp)={vdd-0.6} v(xdut.vbp4)={vdd-0.62} v(xdut.vx1)=0.6 v(xdut.vx2)=0.6 v(xdut.vr4)=0.6
+ v(vref)=0.6 v(xdut.ve2)=0.055 v(xdut.det)={vdd-0.02} v(xdut.vs4)={vdd-0.13} v(xdut.vs5)={vdd-0.13}
.control
op
let offset_a1_uv = 1e6*(v(xdut.vx2) - v(xdut.vx1))
let offset_a2_uv = 1e6*(v(xdut.vr4) - v(xdut.vx1))
* MP4 and MP5 are four units each in bandgap_copy; the kit's PSP instance sits inside each device's subcircuit
let id_mp4 = @n.xdut.xcopy.xmp4_1.nsg13_lv_pmos[ids] + @n.xdut.xcopy.xmp4_2.nsg13_lv_pmos[ids] + @n.xdut.xcopy.xmp4_3.nsg13_lv_pmos[ids] + @n.xdut.xcopy.xmp4_4.nsg13_lv_pmos[ids]
let id_mp5 = @n.xdut.xcopy.xmp5_1.nsg13_lv_pmos[ids] + @n.xdut.xcopy.xmp5_2.nsg13_lv_pmos[ids] + @n.xdut.xcopy.xmp5_3.nsg13_lv_pmos[ids] + @n.xdut.xcopy.xmp5_4.nsg13_lv_pmos[ids]
let ratio_mp5_mp4 = id_mp5/id_mp4
let gm_mp4 = @n.xdut.xcopy.xmp4_1.nsg13_lv_pmos[gm] + @n.xdut.xcopy.xmp4_2.nsg13_lv_pmos[gm] + @n.xdut.xcopy.xmp4_3.nsg13_lv_pmos[gm] + @n.xdut.xcopy.xmp4_4.nsg13_lv_pmos[gm]
let degeneration_mp4 = gm_mp4*(v(vdd) - v(xdut.vs4))/abs(id_mp4)
let area_mp4_um2 = 4e12*@n.xdut.xcopy.xmp4_1.nsg13_lv_pmos[w]*@n.xdut.xcopy.xmp4_1.nsg13_lv_pmos[l]
* each side of A1's pair is eight units and its load four; each side of A2's pair and load is two
let a1_id = @n.xdut.xa1.xm1_1.nsg13_lv_nmos[ids] + @n.xdut.xa1.xm1_2.nsg13_lv_nmos[ids] + @n.xdut.xa1.xm1_3.nsg13_lv_nmos[ids] + @n.xdut.xa1.xm1_4.nsg13_lv_nmos[ids] + @n.xdut.xa1.xm1_5.nsg13_lv_nmos[ids] + @n.xdut.xa1.xm1_6.nsg13_lv_nmos[ids] + @n.xdut.xa1.xm1_7.nsg13_lv_nmos[ids] + @n.xdut.xa1.xm1_8.nsg13_lv_nmos[ids]
let a1_gm_input = @n.xdut.xa1.xm1_1.nsg13_lv_nmos[gm] + @n.xdut.xa1.xm1_2.nsg13_lv_nmos[gm] + @n.xdut.xa1.xm1_3.nsg13_lv_nmos[gm] + @n.xdut.xa1.xm1_4.nsg13_lv_nmos[gm] + @n.xdut.xa1.xm1_5.nsg13_lv_nmos[gm] + @n.xdut.xa1.xm1_6.nsg13_lv_nmos[gm] + @n.xdut.xa1.xm1_7.nsg13_lv_nmos[gm] + @n.xdut.xa1.xm1_8.nsg13_lv_nmos[gm]
let a1_gm_load = @n.xdut.xa1.xm3_1.nsg13_lv_pmos[gm] + @n.xdut.xa1.xm3_2.nsg13_lv_pmos[gm] + @n.xdut.xa1.xm3_3.nsg13_lv_pmos[gm] + @n.xdut.xa1.xm3_4.nsg13_lv_pmos[gm]
let a1_area_input_um2 = 8e12*@n.xdut.xa1.xm1_1.nsg13_lv_nmos[w]*@n.xdut.xa1.xm1_1.nsg13_lv_nmos[l]
let a1_area_load_um2 = 4e12*@n.xdut.xa1.xm3_1.nsg13_lv_pmos[w]*@n.xdut.xa1.xm3_1.nsg13_lv_pmos[l]
let a2_id = @n.xdut.xa2.xm1_1.nsg13_lv_nmos[ids] + @n.xdut.xa2.xm1_2.nsg13_lv_nmos[ids]
let a2_gm_input = @n.xdut.xa2.xm1_1.nsg13_lv_nmos[gm] + @n.xdut.xa2.xm1_2.nsg13_lv_nmos[gm]
let a2_gm_load = @n.xdut.xa2.xm3_1.nsg13_lv_pmos[gm] + @n.xdut.xa2.xm3_2.nsg13_lv_pmos[gm]
let a2_area_input_um2 = 2e12*@n.xdut.xa2.xm1_1.nsg13_lv_nmos[w]*@n.xdut.xa2.xm1_1.nsg13_lv_nmos[l]
let a2_area_load_um2 = 2e12*@n.xdut.xa2.xm3_1.nsg13_lv_pmos[w]*@n.xdut.xa2.xm3_1.nsg13_lv_pmos[l]
print offset_a1_uv offset_a2_uv ratio_mp5_mp4 id_mp4 gm_mp4 degeneration_mp4 area_mp4_um2
print a1_id a1_gm_input a1_gm_load a1_area_input_um2 a1_area_load_um2
print a2_id a2_gm_input a2_gm_load a2_area_input_um2 a2_area_load_um2
.endc
.end
