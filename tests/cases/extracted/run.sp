* Test input, not a model: a stress run deck in the form signoff writes around an extracted core
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.option seed=1 method=gear reltol=1e-4
.temp -20
.param vdd=2.375
.include cells.spice
.subckt mixer RFP RFN LOP LON IFP IFN IREF VDD VSS
xterm RFP RFN VCM_RF VSS rf_term
xcore RFP RFN QBP QBN TP TN CP CN VTAIL VBP VDD VSS core
xlpp VDD TP VSS lpeak
xlpn VDD TN VSS lpeak
xlo LOP LON QBP QBN VCM_LO VB_LO VDD VSS lo_buffer
xef CP CN IFP IFN VB_EF VDD VSS ef_out
xbias IREF VTAIL VCM_RF VCM_LO VB_LO VB_EF VBP VDD VSS bias
.ends mixer
.param rf_dbm=-18
.param lo_dbm=-6
.param rf_emf={sqrt(800*1e-3*pwr(10, rf_dbm/10))}
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}
vvdd vdd 0 {vdd}
iref vdd iref 100u
vrf rfs_p rfs_n dc 0 sin(0 {rf_emf} 24g)
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50
xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer
rif ifp ifn 100
.tran 1p 1.5n 1n 1p
.control
run
set filetype=ascii
write stress.raw
.endc
.param vdd=2.375
.end
