* Behavioural bias generator

.subckt bias_gen en ibias_vco ibias_div ibias_cp vmid vdd vss
Ivco vdd ibias_vco 50u
Idiv vdd ibias_div 50u
Icp vdd ibias_cp 50u
Bmid vmid_drive vss V = v(vdd) / 2
Rmid vmid_drive vmid 1k
.ends bias_gen
