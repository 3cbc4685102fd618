.subckt divider vdd vss ckp ckn vbn rst_n preset0 preset1 preset2 preset3 fb fbb

Xcml vdd vss ckp ckn vbn rst_n d1 d1b div_cml
Xs0 vdd vss d1 rst_n preset0 d2 d2b div_tspc
Xs1 vdd vss d2 rst_n preset1 d4 d4b div_tspc
Xs2 vdd vss d4 rst_n preset2 d8 d8b div_tspc
Xs3 vdd vss d8 rst_n preset3 fb fbb div_tspc

* wire estimates
Cwd1 d1 vss 3f ; converter to the first tspc
Cwd1b d1b vss 3f ; unused side, same route length as d1
Cwd2 d2 vss 2f ; stage to stage
Cwd4 d4 vss 2f ; stage to stage
Cwd8 d8 vss 2f ; stage to stage
Cwfb fb vss 5f ; route to the sampler, equal on both sides
Cwfbb fbb vss 5f ; route to the sampler, equal on both sides
.ends divider
