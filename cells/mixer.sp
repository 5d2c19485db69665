* 24 GHz BiCMOS Gilbert downconversion mixer, top level
.include core.sp

.subckt mixer RFP RFN LOP LON IFP IFN IREF VDD VSS
xterm RFP RFN VCM_RF VSS rf_term
xcore RFP RFN QBP QBN TP TN CP CN VTAIL VBP VDD VSS core

* shunt peaking, off the drawn core
xlpp VDD TP VSS lpeak
xlpn VDD TN VSS lpeak

xlo LOP LON QBP QBN VCM_LO VB_LO VDD VSS lo_buffer
xef CP CN IFP IFN VB_EF VDD VSS ef_out
xbias IREF VTAIL VCM_RF VCM_LO VB_LO VB_EF VBP VDD VSS bias
.ends mixer
