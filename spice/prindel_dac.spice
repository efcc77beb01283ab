* Prindel feedback DAC

.subckt prindel_dac botp botn vrefp vrefn phi2 d db vdd vss

* gate phi2 by the decision
* D only changes while phi2 is low, so the gated phases never glitch
xgpn phi2 d vss vss vdd vdd enpb sky130_fd_sc_hd__nand2_1
xgpi enpb vss vss vdd vdd enp sky130_fd_sc_hd__inv_1
xgnn phi2 db vss vss vdd vdd ennb sky130_fd_sc_hd__nand2_1
xgni ennb vss vss vdd vdd enn sky130_fd_sc_hd__inv_1

* switch pair, v = +1 puts vrefp on the p plate
xspp vrefp botp enp enpb vdd vss prindel_tg
xsnn vrefn botn enp enpb vdd vss prindel_tg
xspn vrefn botp enn ennb vdd vss prindel_tg
xsnp vrefp botn enn ennb vdd vss prindel_tg
.ends
