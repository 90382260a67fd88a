lysbuf saturation margins of the signal devices
.include $ROOT/circuit/lysbuf.sp

vdd vdd 0 {vdd}
* 0.15 V, VDD/2 and VDD - 0.15 V, 30 us each
vin vins 0 pwl(0 0.15 30u 0.15 30.1u {vdd/2} 60u {vdd/2} 60.1u {vdd-0.15})
rin vins in 10k
ren vdd en 1k
xdut in en pad vdd 0 lysbuf

* LOAD
rl pad mid 10k
vmid mid 0 {vdd/2}
cl pad 0 20p

* SIGNAL DEVICES
.save @m.xdut.xin.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xin.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xin.xmpt.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xin.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xin.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xin.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xin.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xin.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xin.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xin.xmsw.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xin.xmsw.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xin.xmsw.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xin.xmn3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin.xmn3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xin.xmn3.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xin.xmn4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin.xmn4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xin.xmn4.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xin.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xin.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xin.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xin.xmn9.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin.xmn9.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xin.xmn9.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xin.xmp9.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin.xmp9.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xin.xmp9.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xin.xmp10.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin.xmp10.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xin.xmp10.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xin.xmp11.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin.xmp11.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xin.xmp11.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xin.xmp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin.xmp3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xin.xmp3.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xin.xmp4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin.xmp4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xin.xmp4.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xin.xmp5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xin.xmp5.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xin.xmp5.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xin.xmp6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xin.xmp6.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xin.xmp6.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xin.xmn7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin.xmn7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xin.xmn7.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xin.xmn8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin.xmn8.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xin.xmn8.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xin.xmn5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin.xmn5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xin.xmn5.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xin.xmn6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xin.xmn6.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xin.xmn6.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xab.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xab.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xab.xmfp.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xab.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xab.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xab.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xab.xmfp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xab.xmfp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xab.xmfp2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xab.xmfn2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xab.xmfn2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xab.xmfn2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xab.xmdp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xab.xmdp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xab.xmdp1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xab.xmdp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xab.xmdp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xab.xmdp2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xab.xmsk.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xab.xmsk.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xab.xmsk.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xab.xmsr.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xab.xmsr.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xab.xmsr.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xab.xmdn2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xab.xmdn2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xab.xmdn2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xab.xmdn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xab.xmdn1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xab.xmdn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xout.xmpo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xout.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xout.xmno.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xout.xmno.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xout.xmno.msky130_fd_pr__nfet_01v8[id]
.save v(in) v(pad)
.control
set num_threads=1
tran 20n 90u
write headroom.raw
.endc
.end
