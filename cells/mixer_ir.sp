* 24 GHz image-reject downconversion mixer (Hartley): the quadrature mixer's two paths summed by an IF polyphase filter
.include core.sp

.subckt mixer_ir RFP RFN LOP LON IFP IFN IREF VDD VSS

* shared RF input, as in mixer_iq
xterm RFP RFN VCM_RF VSS rf_term
xlrf RFP RFN VCM_RF VSS lrf
xwfp RFP VSS cparasitic c=10f
xwfn RFN VSS cparasitic c=10f

* I path
xcorei RFP RFN QBIP QBIN TIP TIN CPI CNI VTAIL VBP VDD VSS core
xlpip VDD TIP VSS lpeak
xlpin VDD TIN VSS lpeak
xefi CPI CNI FIP FIN VB_LO VDD VSS ef_ppf

* Q path
xcoreq RFP RFN QBQP QBQN TQP TQN CPQ CNQ VTAIL VBP VDD VSS core
xlpqp VDD TQP VSS lpeak
xlpqn VDD TQN VSS lpeak
xefq CPQ CNQ FQP FQN VB_LO VDD VSS ef_ppf

* quadrature LO, as in mixer_iq
xlo LOP LON PREP PREN VCM_LO VB_LO VDD VSS lo_buffer
xlc PREP PREN VSS lo_coil
xloef PREP PREN EFP EFN VB_LO VDD VSS lo_ef
xppf EFP EFN LOIP LOIN LOQP LOQN VSS lo_ppf
xdrvi LOIP LOIN QBIP QBIN VB_LO VDD VSS lo_drv
xdrvq LOQP LOQN QBQP QBQN VB_LO VDD VSS lo_drv

* With RF above LO the Q output lags the I output by 90 deg at the IF; the filter passes that
* sequence to OIP/OIN and cancels the image, in which Q leads. OQP/OQN only see the dummy load.
xifppf FIP FQP FIN FQN OIP OQP OIN OQN VSS if_ppf
xamp OIP OIN OQP OQN AP AN VB_LO VDD VSS if_amp
xefo AP AN IFP IFN VB_EF VDD VSS ef_out

xbias IREF VTAIL VCM_RF VCM_LO VB_LO VB_EF VBP VDD VSS bias
.ends mixer_ir
