* Sixteen-tap delay line

.subckt delay_line IN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
+ TAP14 TAP15 IBIAS VDD VSS

* Bias the starving transistors
xbias IBIAS vbn vbp VDD VSS delay_bias

* Chain the stages
xs0 IN TAP0 vbn vbp VDD VSS delay_stage
xs1 TAP0 TAP1 vbn vbp VDD VSS delay_stage
xs2 TAP1 TAP2 vbn vbp VDD VSS delay_stage
xs3 TAP2 TAP3 vbn vbp VDD VSS delay_stage
xs4 TAP3 TAP4 vbn vbp VDD VSS delay_stage
xs5 TAP4 TAP5 vbn vbp VDD VSS delay_stage
xs6 TAP5 TAP6 vbn vbp VDD VSS delay_stage
xs7 TAP6 TAP7 vbn vbp VDD VSS delay_stage
xs8 TAP7 TAP8 vbn vbp VDD VSS delay_stage
xs9 TAP8 TAP9 vbn vbp VDD VSS delay_stage
xs10 TAP9 TAP10 vbn vbp VDD VSS delay_stage
xs11 TAP10 TAP11 vbn vbp VDD VSS delay_stage
xs12 TAP11 TAP12 vbn vbp VDD VSS delay_stage
xs13 TAP12 TAP13 vbn vbp VDD VSS delay_stage
xs14 TAP13 TAP14 vbn vbp VDD VSS delay_stage
xs15 TAP14 TAP15 vbn vbp VDD VSS delay_stage
.ends delay_line
