Tian probe check on a loop of controlled sources

* Inverting amplifier, gain 1000 with a pole at 3.56 kHz
e1 a 0 inn 0 -1000
r1 a b 1k
c1 b 0 44.7n
e2 c 0 b 0 1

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
wrdata tian_vpt_00.dat ac1.v(vpt) ac1.v(vout) ac1.i(vtian_vpt) ac2.v(vpt) ac2.v(vout) ac2.i(vtian_vpt)
wrdata tian_fb_00.dat ac3.v(fb) ac3.v(inn) ac3.i(vtian_fb) ac4.v(fb) ac4.v(inn) ac4.i(vtian_fb)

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
wrdata tian_vpt_01.dat ac5.v(vpt) ac5.v(vout) ac5.i(vtian_vpt) ac6.v(vpt) ac6.v(vout) ac6.i(vtian_vpt)
wrdata tian_fb_01.dat ac7.v(fb) ac7.v(inn) ac7.i(vtian_fb) ac8.v(fb) ac8.v(inn) ac8.i(vtian_fb)
quit
.endc
.end
