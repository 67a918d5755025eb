* supplies
vdda vdda_pin 0 {vdd}
vddd vddd 0 {vddd}

* estimated supply and ground network of the macro: bond wires, chip
* decoupling with its series resistance, grid resistance to the core
lbonda vdda_pin vdda_chip 1n
lbonds vss_chip 0 1n
cchip vdda_chip chip_esr 50p
rchip chip_esr vss_chip 1
rgrida vdda_chip vdda 1
rgrids vss vss_chip 1
