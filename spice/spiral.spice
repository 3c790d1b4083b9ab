* ----------------------------------------------------------------------------
* spiral.spice   Octagonal TopMetal2 spiral, lumped or drawn view
* ----------------------------------------------------------------------------

* k = 0 is the specification's spiral, k = 1 the drawn estimate
.param spiral_k=0 spiral_rsub=0

.subckt spiral a b vss w=10u s=2.1u d=60u nr=2 lscale=1 k={spiral_k} rsub={spiral_rsub}

* outline in micrometres
.param wu={w*1e6} su={s*1e6} du={d*1e6}
.param dout={du + 2*nr*wu + 2*(nr-1)*su}
.param fill={(dout-du)/(dout+du)}
.param len={8*0.41421356*(nr*(du+wu) + nr*(nr-1)*(wu+su))}
.param face={8*0.41421356*(2*(nr-1)*(du+2*wu+su) + 2*(wu+su)*(nr-1)*(nr-2))}

* current-sheet inductance, octagon
* lscale scales L and with it the series resistance, so Q holds
.param lsp={lscale*4e-7*3.14159265*nr*nr*(du+dout)/2*1e-6*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}
.param rsp={2*3.14159265*13.6e9*lsp/15}

* substrate: winding, shielded facing edges, leads, underpasses
.param span={4*wu + 2*su}
.param csub={k*(wu*len*3.233e-18 + (2*len - face + 0.534*face)*31.175e-18
+           + 60*(wu*3.233e-18 + 2*31.175e-18)
+           + (nr > 1 ? 2*nr-1 : 0)*(wu*span*5.649e-18 + 2*(wu+span)*37.383e-18))}

* between turns, 1/n^2 of the sidewall sum, and the crossing overlaps
.param ctt={k*(227.323e-18/(su+1.893)*face/2/(nr*nr) + (nr-1)*2*wu*wu*12.965e-18)}

* TopMetal2 tempco applies to the drawn view alone
.param tc={k > 0 ? 3.8e-3 : 0}

l1  a  n1  {lsp/4}
r1  n1 m1  {rsp/4} tc1={tc}
l2  m1 n2  {lsp/4}
r2  n2 m2  {rsp/4} tc1={tc}
l3  m2 n3  {lsp/4}
r3  n3 m3  {rsp/4} tc1={tc}
l4  m3 n4  {lsp/4}
r4  n4 b   {rsp/4} tc1={tc}

* rsub is the substrate loss swept by the drawn-view record
ca  a  sa  {csub/8}
c1  m1 s1  {csub/4}
c2  m2 s2  {csub/4}
c3  m3 s3  {csub/4}
cb  b  sb  {csub/8}
rsa sa vss {max(rsub, 1e-3)}
rs1 s1 vss {max(rsub, 1e-3)}
rs2 s2 vss {max(rsub, 1e-3)}
rs3 s3 vss {max(rsub, 1e-3)}
rsb sb vss {max(rsub, 1e-3)}
ctt a  b   {ctt}
.ends spiral
