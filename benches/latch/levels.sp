* levels of C and D that the latch and detector benches drive: leesa_bias, four leesa_colsel and leesa_csa
.include corner.inc
.include params.inc
.include cells.inc
.include column.inc
.control
* Equalization state: CLOCK high, EQ high
op
echo "levels.c_eq_v = $&v(c)"
echo "levels.d_eq_v = $&v(d)"
echo "levels.dl_v = $&v(dl)"
echo "levels.vbl_v = $&v(vbl)"

* Idle: CLOCK low, EQ low, C and D held together by the amplifier's EQ equalizer
alter vclk dc=0
alter veq dc=0
op
echo "levels.c_idle_v = $&v(c)"
echo "levels.d_idle_v = $&v(d)"
.endc
.end
