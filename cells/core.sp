* Gilbert core: transconductor, quad and load, the part that is drawn and extracted
.include gm_stage.sp
.include quad.sp
.include if_load.sp

.subckt core RFP RFN QBP QBN TP TN CP CN VTAIL VBP VDD VSS
xgm RFP RFN DP DN X VTAIL VSS gm_stage
xquad QBP QBN DP DN CP CN VSS quad
xload TP TN CP CN VBP VDD VSS if_load
.ends core
