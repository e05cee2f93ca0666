* high_tone codes, written by measure/stimulus.py; do not edit
.param tsample=3.27868852459e-09
.param trecord_start=1.6393442623e-08
.param trecord_stop=1.2131147541e-07
vcode0 code_src0 0 pwl(0.000000n {vdd} 1.741803n {vdd} 1.791803n {vdd} 5.020492n {vdd} 5.070492n {vdd} 8.299180n {vdd} 8.349180n 0 11.577869n 0 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n 0 21.413934n 0 21.463934n 0 24.692623n 0 24.742623n {vdd} 27.971311n {vdd} 28.021311n 0 31.250000n 0 31.300000n {vdd} 34.528689n {vdd} 34.578689n {vdd} 37.807377n {vdd} 37.857377n {vdd} 41.086066n {vdd} 41.136066n 0 44.364754n 0 44.414754n 0 47.643443n 0 47.693443n {vdd} 50.922131n {vdd} 50.972131n 0 54.200820n 0 54.250820n 0 57.479508n 0 57.529508n 0 60.758197n 0 60.808197n {vdd} 64.036885n {vdd} 64.086885n 0 67.315574n 0 67.365574n 0 70.594262n 0 70.644262n {vdd} 73.872951n {vdd} 73.922951n {vdd} 77.151639n {vdd} 77.201639n 0 80.430328n 0 80.480328n {vdd} 83.709016n {vdd} 83.759016n 0 86.987705n 0 87.037705n 0 90.266393n 0 90.316393n 0 93.545082n 0 93.595082n {vdd} 96.823770n {vdd} 96.873770n {vdd} 100.102459n {vdd} 100.152459n 0 103.381148n 0 103.431148n {vdd} 104.918033n {vdd}) r=0
vcode1 code_src1 0 pwl(0.000000n 0 1.741803n 0 1.791803n 0 5.020492n 0 5.070492n 0 8.299180n 0 8.349180n 0 11.577869n 0 11.627869n {vdd} 14.856557n {vdd} 14.906557n 0 18.135246n 0 18.185246n 0 21.413934n 0 21.463934n 0 24.692623n 0 24.742623n {vdd} 27.971311n {vdd} 28.021311n 0 31.250000n 0 31.300000n 0 34.528689n 0 34.578689n {vdd} 37.807377n {vdd} 37.857377n {vdd} 41.086066n {vdd} 41.136066n {vdd} 44.364754n {vdd} 44.414754n 0 47.643443n 0 47.693443n 0 50.922131n 0 50.972131n {vdd} 54.200820n {vdd} 54.250820n {vdd} 57.479508n {vdd} 57.529508n {vdd} 60.758197n {vdd} 60.808197n {vdd} 64.036885n {vdd} 64.086885n 0 67.315574n 0 67.365574n {vdd} 70.594262n {vdd} 70.644262n {vdd} 73.872951n {vdd} 73.922951n {vdd} 77.151639n {vdd} 77.201639n 0 80.430328n 0 80.480328n {vdd} 83.709016n {vdd} 83.759016n {vdd} 86.987705n {vdd} 87.037705n 0 90.266393n 0 90.316393n 0 93.545082n 0 93.595082n 0 96.823770n 0 96.873770n {vdd} 100.102459n {vdd} 100.152459n {vdd} 103.381148n {vdd} 103.431148n 0 104.918033n 0) r=0
vcode2 code_src2 0 pwl(0.000000n 0 1.741803n 0 1.791803n {vdd} 5.020492n {vdd} 5.070492n 0 8.299180n 0 8.349180n 0 11.577869n 0 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n {vdd} 21.413934n {vdd} 21.463934n 0 24.692623n 0 24.742623n {vdd} 27.971311n {vdd} 28.021311n {vdd} 31.250000n {vdd} 31.300000n {vdd} 34.528689n {vdd} 34.578689n 0 37.807377n 0 37.857377n 0 41.086066n 0 41.136066n 0 44.364754n 0 44.414754n 0 47.643443n 0 47.693443n 0 50.922131n 0 50.972131n {vdd} 54.200820n {vdd} 54.250820n 0 57.479508n 0 57.529508n {vdd} 60.758197n {vdd} 60.808197n {vdd} 64.036885n {vdd} 64.086885n 0 67.315574n 0 67.365574n 0 70.594262n 0 70.644262n 0 73.872951n 0 73.922951n {vdd} 77.151639n {vdd} 77.201639n 0 80.430328n 0 80.480328n 0 83.709016n 0 83.759016n 0 86.987705n 0 87.037705n {vdd} 90.266393n {vdd} 90.316393n {vdd} 93.545082n {vdd} 93.595082n {vdd} 96.823770n {vdd} 96.873770n {vdd} 100.102459n {vdd} 100.152459n {vdd} 103.381148n {vdd} 103.431148n 0 104.918033n 0) r=0
vcode3 code_src3 0 pwl(0.000000n 0 1.741803n 0 1.791803n {vdd} 5.020492n {vdd} 5.070492n {vdd} 8.299180n {vdd} 8.349180n {vdd} 11.577869n {vdd} 11.627869n {vdd} 14.856557n {vdd} 14.906557n {vdd} 18.135246n {vdd} 18.185246n 0 21.413934n 0 21.463934n 0 24.692623n 0 24.742623n 0 27.971311n 0 28.021311n {vdd} 31.250000n {vdd} 31.300000n {vdd} 34.528689n {vdd} 34.578689n {vdd} 37.807377n {vdd} 37.857377n {vdd} 41.086066n {vdd} 41.136066n {vdd} 44.364754n {vdd} 44.414754n 0 47.643443n 0 47.693443n 0 50.922131n 0 50.972131n {vdd} 54.200820n {vdd} 54.250820n 0 57.479508n 0 57.529508n 0 60.758197n 0 60.808197n 0 64.036885n 0 64.086885n 0 67.315574n 0 67.365574n 0 70.594262n 0 70.644262n {vdd} 73.872951n {vdd} 73.922951n {vdd} 77.151639n {vdd} 77.201639n {vdd} 80.430328n {vdd} 80.480328n 0 83.709016n 0 83.759016n 0 86.987705n 0 87.037705n 0 90.266393n 0 90.316393n 0 93.545082n 0 93.595082n 0 96.823770n 0 96.873770n {vdd} 100.102459n {vdd} 100.152459n {vdd} 103.381148n {vdd} 103.431148n 0 104.918033n 0) r=0
vcode4 code_src4 0 pwl(0.000000n 0 1.741803n 0 1.791803n 0 5.020492n 0 5.070492n {vdd} 8.299180n {vdd} 8.349180n 0 11.577869n 0 11.627869n 0 14.856557n 0 14.906557n {vdd} 18.135246n {vdd} 18.185246n 0 21.413934n 0 21.463934n 0 24.692623n 0 24.742623n 0 27.971311n 0 28.021311n {vdd} 31.250000n {vdd} 31.300000n 0 34.528689n 0 34.578689n 0 37.807377n 0 37.857377n {vdd} 41.086066n {vdd} 41.136066n 0 44.364754n 0 44.414754n 0 47.643443n 0 47.693443n 0 50.922131n 0 50.972131n {vdd} 54.200820n {vdd} 54.250820n {vdd} 57.479508n {vdd} 57.529508n 0 60.758197n 0 60.808197n {vdd} 64.036885n {vdd} 64.086885n {vdd} 67.315574n {vdd} 67.365574n 0 70.594262n 0 70.644262n {vdd} 73.872951n {vdd} 73.922951n {vdd} 77.151639n {vdd} 77.201639n {vdd} 80.430328n {vdd} 80.480328n 0 83.709016n 0 83.759016n {vdd} 86.987705n {vdd} 87.037705n {vdd} 90.266393n {vdd} 90.316393n 0 93.545082n 0 93.595082n {vdd} 96.823770n {vdd} 96.873770n {vdd} 100.102459n {vdd} 100.152459n {vdd} 103.381148n {vdd} 103.431148n 0 104.918033n 0) r=0
vcode5 code_src5 0 pwl(0.000000n 0 1.741803n 0 1.791803n {vdd} 5.020492n {vdd} 5.070492n {vdd} 8.299180n {vdd} 8.349180n 0 11.577869n 0 11.627869n 0 14.856557n 0 14.906557n {vdd} 18.135246n {vdd} 18.185246n {vdd} 21.413934n {vdd} 21.463934n 0 24.692623n 0 24.742623n {vdd} 27.971311n {vdd} 28.021311n {vdd} 31.250000n {vdd} 31.300000n 0 34.528689n 0 34.578689n 0 37.807377n 0 37.857377n {vdd} 41.086066n {vdd} 41.136066n {vdd} 44.364754n {vdd} 44.414754n 0 47.643443n 0 47.693443n {vdd} 50.922131n {vdd} 50.972131n {vdd} 54.200820n {vdd} 54.250820n 0 57.479508n 0 57.529508n 0 60.758197n 0 60.808197n {vdd} 64.036885n {vdd} 64.086885n {vdd} 67.315574n {vdd} 67.365574n 0 70.594262n 0 70.644262n 0 73.872951n 0 73.922951n {vdd} 77.151639n {vdd} 77.201639n 0 80.430328n 0 80.480328n 0 83.709016n 0 83.759016n {vdd} 86.987705n {vdd} 87.037705n {vdd} 90.266393n {vdd} 90.316393n 0 93.545082n 0 93.595082n 0 96.823770n 0 96.873770n {vdd} 100.102459n {vdd} 100.152459n 0 103.381148n 0 103.431148n 0 104.918033n 0) r=0
