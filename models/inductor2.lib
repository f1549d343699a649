* inductor2 lumped pi-model, written by python -m kahtune.model.inductor
.subckt inductor2 p m sub w=2u s=2.1u d=15.48u nr_r=1 shunt=1 f0=2.6e9
.func gridfix(x) {floor(x*2e8+1e-3)*5e-9}

* drawn geometry
.param var={1+sqrt(2)}
.param wd={gridfix(w/2)*2}
.param sd={gridfix(s)}
.param dmin1={gridfix((sd+2*wd)*var/2+2e-8)*2}
.param dmin2={gridfix((gridfix(wd/sqrt(2)+sd/2)+gridfix(sd*0.4143)+2e-8+wd)*2*var+1e-8)}
.param dmin3={gridfix(((gridfix(wd/sqrt(2)+sd/2)+gridfix(sd*0.4143))*2+2*sd+4*wd)*var)}
.param dmin={nr_r==1 ? dmin1 : nr_r==2 ? dmin2 : dmin3}
.param dd={max(gridfix(d/2)*2, dmin)}
.param pitch={wd+sd+1e-08}
.param dout={dd+2*(nr_r-1)*pitch+2*wd}
.param turns={8*(sqrt(2)-1)*(nr_r*(dd+wd)+nr_r*(nr_r-1)*pitch)}
.param feed={2*(3.1e-05+nr_r*wd+(nr_r-1)*sd)}

* series branch
.param fill={(dout-dd)/(dout+dd)}
.param lser={1.2566370614359173e-06*nr_r*nr_r*(dout+dd)/2*1.07/2*(ln(2.29/fill)+0.0*fill+0.19*fill*fill)}
.param ttm2={3e-06/sqrt(0.011*3e-06/(3.141592653589793*f0*1.2566370614359173e-06))}
.param ttm1={2e-06/sqrt(0.018*2e-06/(3.141592653589793*f0*1.2566370614359173e-06))}
.param rturns={0.011*turns/wd*ttm2/(1-exp(-ttm2))}
.param rfeed={nr_r==1 ? 0.011*feed/wd*ttm2/(1-exp(-ttm2)) : 0.018*feed/wd*ttm1/(1-exp(-ttm1))}
L1 p x {lser}
R1 x m r={rturns+rfeed} tc1=0.00353

* substrate branches
* shunt=0 leaves them out, because the extraction writes them next to the instance
.param cox={3.180012636357655e-06*wd*turns/2}
.param rsub={2*0.5/(4*sqrt(2*(sqrt(2)-1)*dout*dout/3.141592653589793))}
.if (shunt==1)
Cp p np {cox}
Rp np sub {rsub}
Cm m nm {cox}
Rm nm sub {rsub}
.endif
.ends inductor2
