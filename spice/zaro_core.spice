* Zaro core, the five drawn leaves and the wires between them
.subckt zaro_core vdd vss inp inn out nbias pbias pcasc pcasc_a ncasc_fixed vref_a vsw_p
+ vsw_n ncasc nx1 ba_out ba bb_out bb
xinput vdd vss inp inn px1 px2 nx1 nx2 nbias pbias vsw_p vsw_n zaro_input
xsumming vdd vss px1 px2 nx1 nx2 op on pcasc_sum ncasc ba bb nbias pbias pg ng
+ zaro_summing
xboost_a vdd vss vref_a nx2 ba_out nbias pbias pcasc_a ncasc_fixed zaro_boost_a
xboost_b vdd vss px1 px2 bb_out nbias pbias pcasc ncasc_fixed zaro_boost_b
xoutput vdd vss op on out vcp vcn nbias pbias pcasc_sum zaro_output

* Estimated loads of the wires between the leaves. The LVS netlist drops these
* lines, and the extracted core replaces them.
cpx1 px1 vss 30f
cpx2 px2 vss 30f
cnx2 nx2 vss 30f
cop op vss 20f
con on vss 20f
cpcasc_sum pcasc_sum vss 10f
.ends
