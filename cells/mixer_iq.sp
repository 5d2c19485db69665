* 24 GHz quadrature downconversion mixer: two Gilbert cores on one RF input, top level
.include core.sp

.subckt mixer_iq RFP RFN LOP LON IFIP IFIN IFQP IFQN IREF VDD VSS

* shared RF input: one termination, and the shunt coil that tunes out both pairs
xterm RFP RFN VCM_RF VSS rf_term
xlrf RFP RFN VCM_RF VSS lrf

* feeds from the pins to the two cores, drawn equal, about 60 um each way
xwfp RFP VSS cparasitic c=10f
xwfn RFN VSS cparasitic c=10f

* I path
xcorei RFP RFN QBIP QBIN TIP TIN CPI CNI VTAIL VBP VDD VSS core
xlpip VDD TIP VSS lpeak
xlpin VDD TIN VSS lpeak
xefi CPI CNI IFIP IFIN VB_EF VDD VSS ef_out

* Q path
xcoreq RFP RFN QBQP QBQN TQP TQN CPQ CNQ VTAIL VBP VDD VSS core
xlpqp VDD TQP VSS lpeak
xlpqn VDD TQN VSS lpeak
xefq CPQ CNQ IFQP IFQN VB_EF VDD VSS ef_out

* quadrature LO: preamp, followers, polyphase filter, one driver a quad
xlo LOP LON PREP PREN VCM_LO VB_LO VDD VSS lo_buffer
xlc PREP PREN VSS lo_coil
xloef PREP PREN EFP EFN VB_LO VDD VSS lo_ef
xppf EFP EFN LOIP LOIN LOQP LOQN VSS lo_ppf
xdrvi LOIP LOIN QBIP QBIN VB_LO VDD VSS lo_drv
xdrvq LOQP LOQN QBQP QBQN VB_LO VDD VSS lo_drv

xbias IREF VTAIL VCM_RF VCM_LO VB_LO VB_EF VBP VDD VSS bias
.ends mixer_iq
