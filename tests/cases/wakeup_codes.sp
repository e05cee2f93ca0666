* wakeup codes, written by measure/stimulus.py; do not edit
.param tsample=3.27868852459e-09
.param trecord_start=4.26229508197e-08
.param trecord_stop=6.88524590164e-08
vcode0 code_src0 0 pwl(0.000000n {vdd} 1.741803n {vdd} 1.791803n {vdd} 5.020492n {vdd} 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n {vdd} 21.413934n {vdd} 21.463934n {vdd} 24.692623n {vdd} 24.742623n 0 26.229508n 0 27.971311n 0 28.021311n {vdd} 31.250000n {vdd} 31.300000n 0 34.528689n 0 34.578689n {vdd} 37.807377n {vdd} 37.857377n {vdd} 41.086066n {vdd} 41.136066n 0 44.364754n 0 44.414754n {vdd} 47.643443n {vdd} 47.693443n 0 50.922131n 0 50.972131n 0 52.459016n 0) r=26.229508n
vcode1 code_src1 0 pwl(0.000000n {vdd} 1.741803n {vdd} 1.791803n {vdd} 5.020492n {vdd} 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n {vdd} 21.413934n {vdd} 21.463934n {vdd} 24.692623n {vdd} 24.742623n {vdd} 26.229508n {vdd} 27.971311n {vdd} 28.021311n 0 31.250000n 0 31.300000n {vdd} 34.528689n {vdd} 34.578689n {vdd} 37.807377n {vdd} 37.857377n 0 41.086066n 0 41.136066n {vdd} 44.364754n {vdd} 44.414754n 0 47.643443n 0 47.693443n 0 50.922131n 0 50.972131n {vdd} 52.459016n {vdd}) r=26.229508n
vcode2 code_src2 0 pwl(0.000000n {vdd} 1.741803n {vdd} 1.791803n {vdd} 5.020492n {vdd} 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n {vdd} 21.413934n {vdd} 21.463934n {vdd} 24.692623n {vdd} 24.742623n 0 26.229508n 0 27.971311n 0 28.021311n 0 31.250000n 0 31.300000n {vdd} 34.528689n {vdd} 34.578689n {vdd} 37.807377n {vdd} 37.857377n {vdd} 41.086066n {vdd} 41.136066n {vdd} 44.364754n {vdd} 44.414754n 0 47.643443n 0 47.693443n 0 50.922131n 0 50.972131n 0 52.459016n 0) r=26.229508n
vcode3 code_src3 0 pwl(0.000000n {vdd} 1.741803n {vdd} 1.791803n {vdd} 5.020492n {vdd} 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n {vdd} 21.413934n {vdd} 21.463934n {vdd} 24.692623n {vdd} 24.742623n {vdd} 26.229508n {vdd} 27.971311n {vdd} 28.021311n 0 31.250000n 0 31.300000n 0 34.528689n 0 34.578689n {vdd} 37.807377n {vdd} 37.857377n 0 41.086066n 0 41.136066n {vdd} 44.364754n {vdd} 44.414754n {vdd} 47.643443n {vdd} 47.693443n 0 50.922131n 0 50.972131n {vdd} 52.459016n {vdd}) r=26.229508n
vcode4 code_src4 0 pwl(0.000000n {vdd} 1.741803n {vdd} 1.791803n {vdd} 5.020492n {vdd} 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n {vdd} 21.413934n {vdd} 21.463934n {vdd} 24.692623n {vdd} 24.742623n 0 26.229508n 0 27.971311n 0 28.021311n 0 31.250000n 0 31.300000n {vdd} 34.528689n {vdd} 34.578689n {vdd} 37.807377n {vdd} 37.857377n {vdd} 41.086066n {vdd} 41.136066n {vdd} 44.364754n {vdd} 44.414754n 0 47.643443n 0 47.693443n 0 50.922131n 0 50.972131n 0 52.459016n 0) r=26.229508n
vcode5 code_src5 0 pwl(0.000000n {vdd} 1.741803n {vdd} 1.791803n {vdd} 5.020492n {vdd} 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n {vdd} 21.413934n {vdd} 21.463934n {vdd} 24.692623n {vdd} 24.742623n 0 26.229508n 0 27.971311n 0 28.021311n {vdd} 31.250000n {vdd} 31.300000n {vdd} 34.528689n {vdd} 34.578689n {vdd} 37.807377n {vdd} 37.857377n {vdd} 41.086066n {vdd} 41.136066n 0 44.364754n 0 44.414754n 0 47.643443n 0 47.693443n 0 50.922131n 0 50.972131n 0 52.459016n 0) r=26.229508n
