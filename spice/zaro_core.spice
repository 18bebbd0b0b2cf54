* Zaro core, the five drawn leaves and the wires between them
.subckt zaro_core vdd vss inp inn out nbias pbias pcasc pcasc_a ncasc_fixed vref_a vsw_p
+ vsw_n ncasc nx1 ba_out ba bb_out bb
xinput vdd vss inp inn px1 px2 nx1 nx2 nbias pbias vsw_p vsw_n zaro_input
xsumming vdd vss px1 px2 nx1 nx2 op on pcasc_sum ncasc ba bb nbias pbias pg ng
+ zaro_summing
xboost_a vdd vss vref_a nx2 ba_out nbias pbias pcasc_a ncasc_fixed zaro_boost_a
xboost_b vdd vss px1 px2 bb_out nbias pbias pcasc ncasc_fixed zaro_boost_b
xoutput vdd vss op on out vcp vcn nbias pbias pcasc_sum zaro_output

* Estimated loads of the wires between the leaves and their runs inside the leaves,
* from an extraction of the drawn core. The LVS netlist drops these lines, and the
* extracted core replaces them.
cpx1 px1 vss 145f
cpx2 px2 vss 125f
cnx1 nx1 vss 45f
cnx2 nx2 vss 50f
cop op vss 195f
con on vss 140f
cpcasc_sum pcasc_sum vss 115f
cout out vss 370f
.ends
