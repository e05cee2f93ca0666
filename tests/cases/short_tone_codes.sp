* short_tone codes, written by measure/stimulus.py; do not edit
.param tsample=3.27868852459e-09
.param trecord_start=1.6393442623e-08
.param trecord_stop=4.26229508197e-08
vcode0 code_src0 0 pwl(0.000000n 0 1.741803n 0 1.791803n {vdd} 5.020492n {vdd} 5.070492n 0 8.299180n 0 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n 0 18.135246n 0 18.185246n {vdd} 21.413934n {vdd} 21.463934n 0 24.692623n 0 24.742623n 0 26.229508n 0) r=0
vcode1 code_src1 0 pwl(0.000000n {vdd} 1.741803n {vdd} 1.791803n 0 5.020492n 0 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n 0 14.856557n 0 14.906557n {vdd} 18.135246n {vdd} 18.185246n 0 21.413934n 0 21.463934n 0 24.692623n 0 24.742623n {vdd} 26.229508n {vdd}) r=0
vcode2 code_src2 0 pwl(0.000000n 0 1.741803n 0 1.791803n 0 5.020492n 0 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n 0 21.413934n 0 21.463934n 0 24.692623n 0 24.742623n 0 26.229508n 0) r=0
vcode3 code_src3 0 pwl(0.000000n {vdd} 1.741803n {vdd} 1.791803n 0 5.020492n 0 5.070492n 0 8.299180n 0 8.349180n {vdd} 11.577869n {vdd} 11.627869n 0 14.856557n 0 14.906557n {vdd} 18.135246n {vdd} 18.185246n {vdd} 21.413934n {vdd} 21.463934n 0 24.692623n 0 24.742623n {vdd} 26.229508n {vdd}) r=0
vcode4 code_src4 0 pwl(0.000000n 0 1.741803n 0 1.791803n 0 5.020492n 0 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n 0 21.413934n 0 21.463934n 0 24.692623n 0 24.742623n 0 26.229508n 0) r=0
vcode5 code_src5 0 pwl(0.000000n 0 1.741803n 0 1.791803n {vdd} 5.020492n {vdd} 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n 0 18.135246n 0 18.185246n 0 21.413934n 0 21.463934n 0 24.692623n 0 24.742623n 0 26.229508n 0) r=0
