* high-gain mode, attenuator code 0, trim at its reset code 8
.include build/rtl/trim_table.spice
.param seg0={trim_seg_bit0_8} seg1={trim_seg_bit1_8} seg2={trim_seg_bit2_8}
.param seg3={trim_seg_bit3_8} seg4={trim_seg_bit4_8} seg5={trim_seg_bit5_8}
* the low-gain lines hold their fixed word in high-gain mode
.param segl0={trim_segl_hold_bit0} segl1={trim_segl_hold_bit1} segl2={trim_segl_hold_bit2}
.param segl3={trim_segl_hold_bit3} segl4={trim_segl_hold_bit4} segl5={trim_segl_hold_bit5}
.param mode=1 cmpclk=0
.param att0=1 att1=0 att2=0 att3=0 att4=0 att5=0
