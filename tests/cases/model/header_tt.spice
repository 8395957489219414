* tt
.lib kit/models/cornerMOSlv.lib mos_tt
.lib kit/models/cornerMOShv.lib mos_tt
.lib kit/models/cornerRES.lib res_typ
.lib kit/models/cornerCAP.lib cap_typ
.lib kit/models/cornerHBT.lib hbt_typ
.lib kit/models/cornerDIO.lib dio_tt
.include kit/models/sg13g2_bondpad.lib
.option seed=1 method=gear abstol=1e-10 reltol=1e-4 rshunt=1e15 noopiter
.temp 25
.param vdd=3.0
.param dvdd=1.2
