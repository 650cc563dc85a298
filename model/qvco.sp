* quadrature vco, fitted tuning and control-port capacitance

.subckt qvco_model vctrl band0 band1 band2 enable out_i out_q
+ fnorm=4e9 y0=1 yband=0 yv1=0 yv2=0 yv3=0 yv4=0
+ c0=0.8p cband=0 c1=0 c2=0 c3=0 c4=0
+ vmid=0.9 vmin=0.1 vmax=1.7 vth=0.9
nvco vctrl band0 band1 band2 enable out_i out_q qvco_fitted
.model qvco_fitted qvco fnorm={fnorm} y0={y0} yband={yband} yv1={yv1} yv2={yv2} yv3={yv3} yv4={yv4}
+ c0={c0} cband={cband} c1={c1} c2={c2} c3={c3} c4={c4} vmid={vmid} vmin={vmin} vmax={vmax} vth={vth}
.ends qvco_model
