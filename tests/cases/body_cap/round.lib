* rhigh with round terms
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1 b=0 trise=0 m=1 sw_et=0
+postsim=0
+kappa=1.85
+ps=0.18e-6
+weff=w-0.04e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
+lhead=1e-6
+cax=100e-18
+cpx=20e-18
+ax=200e-18*(1-1/(2*leff*1e6+1))/cax
+px=100e-18/cpx
+a0=0.5*(leff+lhead)*w-(postsim>0)*w*ax*1e-6
+a=(a0>0)*a0
+p0=leff+lhead+w-(postsim>0)*px*1e-6
+p=(p0>0)*p0

NR1 1 bn 2 dt rmod_rhigh L=leff W=weff m=m
+a1=a a2=a
+p1=p p2=p

.model rmod_rhigh r3_cmc
+ca=cax
+cp=cpx

.ends rhigh
