reechogain operating point
.param code=8 vid=0 vpeak=0
.include $ROOT/benches/static_fixture.inc
.control
set num_threads=1
op
let idd = -i(Vdda) * 1e6
echo "idd_ua = $&idd"
print v(vcmi) v(xdut.xbias.drain_level) v(xdut.vocm) v(xdut.vdrv) v(xdut.vbc) v(xdut.vbn) v(xdut.vbp) v(xdut.xload.vctl) v(xdut.sp) v(xdut.sn) v(outp) v(outn) v(xdut.cmsense)
* core nets of cell 0, half B, by the names that the extracted core keeps
print v(xdut.xcore.xc0_xhb_tail) v(xdut.xcore.xc0_xhb_tc) v(xdut.xcore.xc0_xhb_s1) v(xdut.xcore.xc0_dab) v(xdut.xbias.tail_tap) v(xdut.xbias.nta) v(xdut.xbias.sa) v(xdut.xbias.switch_source)
.endc
.end
