* follower and sqrt_core with ideal bias sources, in the extractor's port order
* the trim pins are the extractor's ports, but the harness has no DACs and leaves them open
.subckt follower_harness VIN IOUT IREF ISENSE TOS0 TOS1 TOS2 TOS3 TOS4 TGAIN0 TGAIN1 TGAIN2 TGAIN3 VDD VSS
Xfollower VIN IIN VBP VDD VSS follower
Xcore IIN IQ IOUT VCM VCN VCP VDD VSS ISENSE sqrt_core

* VBP from a diode of the OTA's bias unit
Ibias VBP VSS 2.5u
Xbias VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8

* cascode gates, quarter-scale current
Vcm VCM VSS {vdd-3.0}
Vcp VCP VSS {vdd-2.1}
Vcn VCN VSS 1.6
Iq VDD IQ 5u

* IREF ends here, as the bias block is not in the harness
Rref IREF VSS 100k
.ends
