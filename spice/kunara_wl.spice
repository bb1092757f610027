* Kunara estimated wire loads

* Each capacitor stands for routing that is not drawn yet. The MIM bottom plates are Magic's
* metal3 area capacitance, 12.4 aF/um2 against the MIM's 2 fF/um2, so 0.6% of each array.
.subckt kunara_wl rfin rfout load vbt vbg vbc vbpl vbs vbq vbf vbk pdi pdb ksrc kgate kload ksrcf vss

* MIM bottom plates on the pads: CIN 100 pF; coutb is 0.6% of the 150 pF that COUT had before it
* went to 195 pF (which would be 1.2 pF); the extracted cell carries the drawn plate
cinb rfin vss 0.6p
coutb rfout vss 0.9p

* load: CC's bottom plate (5 pF) and about 100 um of metal between the three leaves
cccb load vss 30f
cload load vss 15f

* bias lines, about 300 um each from the bias block
cvbt vbt vss 40f
cvbg vbg vss 40f
cvbc vbc vss 40f
cvbpl vbpl vss 40f
cvbs vbs vss 40f
cvbq vbq vss 40f
cvbf vbf vss 40f
cvbk vbk vss 40f

* power-down and keep-alive lines, across the whole amplifier
cpdi pdi vss 60f
cpdb pdb vss 60f
cksrc ksrc vss 30f
ckgate kgate vss 30f
ckload kload vss 30f
cksrcf ksrcf vss 30f

.ends kunara_wl
