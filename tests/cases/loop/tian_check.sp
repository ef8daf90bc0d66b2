Tian probe check on a loop of controlled sources

* Inverting amplifier, gain 1000 with a pole near 3.6 kHz
e1 a 0 inn 0 -1000
r1 a g 1k
c1 g 0 44.7n

* Break between G and GP, 1.5k at the receiver
vtian_g g gp dc 0 ac 0
itian_g 0 gp dc 0 ac 0
rgp gp 0 1.5k
e2 c 0 gp 0 1

* Break between VPT and VOUT, 1k driver into a 3k or 1k load
ro c vpt 1k
vtian_vpt vpt vout dc 0 ac 0
itian_vpt 0 vout dc 0 ac 0
rl vout 0 3k
cl vout 0 141p

* Divider stand-in with gain 0.5 behind 2k
e3 d 0 vout 0 0.5
rd d fb 2k

* Break between FB and INN, 6k and 10.6p at the receiver
vtian_fb fb inn dc 0 ac 0
itian_fb 0 inn dc 0 ac 0
rinn inn 0 6k
cinn inn 0 10.6p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "00 4.0e-04" > tian_loads.dat
echo "01 1.2e-03" >> tian_loads.dat

* Load 00
alter vtian_vpt acmag=1
ac dec 40 10 10g
alter vtian_vpt acmag=0
alter itian_vpt acmag=1
ac dec 40 10 10g
alter itian_vpt acmag=0
alter vtian_fb acmag=1
ac dec 40 10 10g
alter vtian_fb acmag=0
alter itian_fb acmag=1
ac dec 40 10 10g
alter itian_fb acmag=0
alter vtian_g acmag=1
ac dec 40 10 10g
alter vtian_g acmag=0
alter itian_g acmag=1
ac dec 40 10 10g
alter itian_g acmag=0
wrdata tian_vpt_00.dat ac1.v(vpt) ac1.v(vout) ac1.i(vtian_vpt) ac2.v(vpt) ac2.v(vout) ac2.i(vtian_vpt)
wrdata tian_fb_00.dat ac3.v(fb) ac3.v(inn) ac3.i(vtian_fb) ac4.v(fb) ac4.v(inn) ac4.i(vtian_fb)
wrdata tian_g_00.dat ac5.v(g) ac5.v(gp) ac5.i(vtian_g) ac6.v(g) ac6.v(gp) ac6.i(vtian_g)

* Load 01
alter rl 1k
alter vtian_vpt acmag=1
ac dec 40 10 10g
alter vtian_vpt acmag=0
alter itian_vpt acmag=1
ac dec 40 10 10g
alter itian_vpt acmag=0
alter vtian_fb acmag=1
ac dec 40 10 10g
alter vtian_fb acmag=0
alter itian_fb acmag=1
ac dec 40 10 10g
alter itian_fb acmag=0
alter vtian_g acmag=1
ac dec 40 10 10g
alter vtian_g acmag=0
alter itian_g acmag=1
ac dec 40 10 10g
alter itian_g acmag=0
wrdata tian_vpt_01.dat ac7.v(vpt) ac7.v(vout) ac7.i(vtian_vpt) ac8.v(vpt) ac8.v(vout) ac8.i(vtian_vpt)
wrdata tian_fb_01.dat ac9.v(fb) ac9.v(inn) ac9.i(vtian_fb) ac10.v(fb) ac10.v(inn) ac10.i(vtian_fb)
wrdata tian_g_01.dat ac11.v(g) ac11.v(gp) ac11.i(vtian_g) ac12.v(g) ac12.v(gp) ac12.i(vtian_g)
quit
.endc
.end
