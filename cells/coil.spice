* Differential spiral inductor, pi model
* The PDK has no inductor, so plain L, R and C stand in for the drawn coil. It is 2 nH
* differential, as two 1 nH halves to the centre tap with 2.01 ohm each for a Q of 10 at
* 3.2 GHz. Each end has 30 fF to the substrate, which is node 0 (vss in every testbench).
.subckt coil tp tn ct
lp tp sp 1n
rp sp ct 2.01
ln tn sn 1n
rn sn ct 2.01

csub_tp tp 0 30f
csub_tn tn 0 30f
.ends
