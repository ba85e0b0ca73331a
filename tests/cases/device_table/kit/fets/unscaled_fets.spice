* The fake nfet without the kit's .option scale
.include "parameters.spice"
.include "fake_model.spice"

.subckt fake_nfet d g s b
.param l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
mfake_nfet d g s b fake_nmos l={l} w={w} nf={nf} ad={ad} as={as} pd={pd} ps={ps} nrd={0.14/w} nrs={0.14/w}
.ends
