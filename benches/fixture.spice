* Kunara bench fixture

* supply, nominal trim code 100, the amplifier and its 50 ohm load, returned through rterm
vdd vdd 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd 0 rfin rfout iref pd trim2 trim1 trim0 kunara
rload rfout rterm 50 noisy=0
