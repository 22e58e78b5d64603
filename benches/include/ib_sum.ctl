* IB, the bias cell's output current, as an expression for `let`: the sum of its output mirror's five
* branches (XMS0, always on, and XMS1..XMS4, the bias word's bits) in the channel's bias cell
* x1.xc.xbias. Read in the bias cell, which is simulated as its schematic, so its device names hold in
* every run (the OTA may be its extracted layout, whose devices Magic numbers). Leaves the variable
* ibsum; a bench with the bias cell elsewhere sets its own after this part.
.control
set ibsum = "@n.x1.xc.xbias.xms0.nsg13_hv_nmos[ids] + @n.x1.xc.xbias.xms1.nsg13_hv_nmos[ids] + @n.x1.xc.xbias.xms2.nsg13_hv_nmos[ids] + @n.x1.xc.xbias.xms3.nsg13_hv_nmos[ids] + @n.x1.xc.xbias.xms4.nsg13_hv_nmos[ids]"
.endc
