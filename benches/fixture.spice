* Kunara bench fixture

* supply, trim code (nominal 100, set by make sweep), the amplifier and its 50 ohm load, returned through rterm
.param trim=4
vdd vdd 0 {vdd}
vtrim2 trim2 0 {vdd*floor(trim/4)}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
xdut vdd 0 rfin rfout iref pd trim2 trim1 trim0 kunara
rload rfout rterm 50 noisy=0
