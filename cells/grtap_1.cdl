* grtap_1: substrate tie ring on VSS and well tie ring on VDD, no logic

.SUBCKT grtap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
