* Zaro op amp, the bias generator and the core with the estimated wire loads between them
.subckt zaro_opamp vdd vss inp inn out
xbias vdd vss nbias pbias pcasc pcasc_a ncasc_fixed vref_a vsw_p vsw_n nx1 ncasc zaro_bias
xcore vdd vss inp inn out nbias pbias pcasc pcasc_a ncasc_fixed vref_a vsw_p vsw_n ncasc nx1 ba ba bb bb
+ zaro_core

* servo sense and drive
cnx1 nx1 vss 30f
cncasc ncasc vss 15f

* booster outputs joined to the cascode gates
cba ba vss 15f
cbb bb vss 15f

* bias lines, short runs
cnbias nbias vss 25f
cpbias pbias vss 25f
cpcasc pcasc vss 15f
cpcasc_a pcasc_a vss 15f
cncasc_fixed ncasc_fixed vss 15f
cvref_a vref_a vss 15f
cvsw_p vsw_p vss 10f
cvsw_n vsw_n vss 10f

* output to the pin
cout out vss 30f
.ends
