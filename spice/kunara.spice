* Kunara top level

.include kunara_wl.spice

.subckt kunara VDD VSS RFIN RFOUT IREF PD TRIM2 TRIM1 TRIM0

* bias, trim and power-down
xbias IREF PD pdi pdb vbt vbg vbc vbpl vbs vbq vbf vbk ksrc kgate kload ksrcf VDD VSS kunara_bias

* signal path
xcg RFIN load vbt vbg vbc ksrc kgate pdi pdb VDD VSS kunara_cg
xai load vbpl vbs vbq kload TRIM2 TRIM1 TRIM0 pdi pdb VDD VSS kunara_ai
xbuf load RFOUT vbf vbk ksrcf pdi pdb VDD VSS kunara_buf

* wire loads until the amplifier is drawn
xwl RFIN RFOUT load vbt vbg vbc vbpl vbs vbq vbf vbk pdi pdb ksrc kgate kload ksrcf VSS kunara_wl

.ends kunara
