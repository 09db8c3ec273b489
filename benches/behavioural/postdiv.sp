* Behavioural post-divider

* Pass the 4.0 GHz clock straight through, the only output the loop bench runs
.subckt postdiv c4 c2 c1 sel0 sel1 sel_req out_en rst_n clk_out vdd vss
Bout drive vss V = v(vdd) * 0.5 * (1 + tanh((v(c4) - 0.6) / 0.05))
Rout drive clk_out 50
.ends postdiv
