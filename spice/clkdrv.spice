* ------------------------------------------------------------------------------------------
* clkdrv.spice  Bench clock driver of kit devices
* ------------------------------------------------------------------------------------------
* An ideal source drives IN, and OUT gives the block edges of real devices. Sized for about
* 21-22 ps (10-90 %) at tt into 3 fF, 14-16 ps at ff_cold and 32-33 ps at ss_hot.
* Not part of the core: benches only.
.subckt clkdrv VDD VSS IN OUT

* first stage
* 2 fins: sharpens the source's edge, small load on IN
Nfirstn MID IN VSS VSS nmos_rvt l=20n nfin=2 m=1
* 2 fins: as Nfirstn
Nfirstp MID IN VDD VDD pmos_rvt l=20n nfin=2 m=1

* output stage
* 3 fins: 21 ps fall into 3 fF at tt
Noutn OUT MID VSS VSS nmos_rvt l=20n nfin=3 m=1
* 4 fins: the weaker pull-up matched to Noutn, 22 ps rise
Noutp OUT MID VDD VDD pmos_rvt l=20n nfin=4 m=1

* wire load
CWmid MID VSS {cw_local*wire*cscale}
.ends clkdrv
