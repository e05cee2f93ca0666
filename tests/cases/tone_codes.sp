* tone codes, written by measure/stimulus.py; do not edit
.param tsample=3.27868852459e-09
.param trecord_start=5.90163934426e-08
.param trecord_stop=1.6393442623e-07
vcode0 code_src0 0 pwl(0.000000n 0 1.639344n 0 1.689344n {vdd} 4.918033n {vdd} 4.968033n 0 8.196721n 0 8.246721n 0 11.475410n 0 11.525410n {vdd} 14.754098n {vdd} 14.804098n {vdd} 18.032787n {vdd} 18.082787n {vdd} 21.311475n {vdd} 21.361475n 0 24.590164n 0 24.640164n 0 27.868852n 0 27.918852n {vdd} 31.147541n {vdd} 31.197541n 0 34.426230n 0 34.476230n 0 37.704918n 0 37.754918n 0 40.983607n 0 41.033607n 0 44.262295n 0 44.312295n {vdd} 47.540984n {vdd} 47.590984n {vdd} 50.819672n {vdd} 50.869672n {vdd} 54.098361n {vdd} 54.148361n 0 57.377049n 0 57.427049n {vdd} 60.655738n {vdd} 60.705738n {vdd} 63.934426n {vdd} 63.984426n 0 67.213115n 0 67.263115n 0 70.491803n 0 70.541803n 0 73.770492n 0 73.820492n {vdd} 77.049180n {vdd} 77.099180n {vdd} 80.327869n {vdd} 80.377869n 0 83.606557n 0 83.656557n {vdd} 86.885246n {vdd} 86.935246n {vdd} 90.163934n {vdd} 90.213934n {vdd} 93.442623n {vdd} 93.492623n {vdd} 96.721311n {vdd} 96.771311n 0 100.000000n 0 100.050000n 0 103.278689n 0 103.328689n 0 104.918033n 0) r=0
vcode1 code_src1 0 pwl(0.000000n {vdd} 1.639344n {vdd} 1.689344n 0 4.918033n 0 4.968033n {vdd} 8.196721n {vdd} 8.246721n 0 11.475410n 0 11.525410n 0 14.754098n 0 14.804098n 0 18.032787n 0 18.082787n 0 21.311475n 0 21.361475n 0 24.590164n 0 24.640164n {vdd} 27.868852n {vdd} 27.918852n {vdd} 31.147541n {vdd} 31.197541n 0 34.426230n 0 34.476230n {vdd} 37.704918n {vdd} 37.754918n 0 40.983607n 0 41.033607n {vdd} 44.262295n {vdd} 44.312295n {vdd} 47.540984n {vdd} 47.590984n 0 50.819672n 0 50.869672n 0 54.098361n 0 54.148361n {vdd} 57.377049n {vdd} 57.427049n 0 60.655738n 0 60.705738n {vdd} 63.934426n {vdd} 63.984426n {vdd} 67.213115n {vdd} 67.263115n {vdd} 70.491803n {vdd} 70.541803n {vdd} 73.770492n {vdd} 73.820492n {vdd} 77.049180n {vdd} 77.099180n 0 80.327869n 0 80.377869n 0 83.606557n 0 83.656557n {vdd} 86.885246n {vdd} 86.935246n 0 90.163934n 0 90.213934n {vdd} 93.442623n {vdd} 93.492623n 0 96.721311n 0 96.771311n 0 100.000000n 0 100.050000n {vdd} 103.278689n {vdd} 103.328689n {vdd} 104.918033n {vdd}) r=0
vcode2 code_src2 0 pwl(0.000000n {vdd} 1.639344n {vdd} 1.689344n 0 4.918033n 0 4.968033n 0 8.196721n 0 8.246721n {vdd} 11.475410n {vdd} 11.525410n {vdd} 14.754098n {vdd} 14.804098n 0 18.032787n 0 18.082787n 0 21.311475n 0 21.361475n {vdd} 24.590164n {vdd} 24.640164n 0 27.868852n 0 27.918852n {vdd} 31.147541n {vdd} 31.197541n 0 34.426230n 0 34.476230n 0 37.704918n 0 37.754918n 0 40.983607n 0 41.033607n 0 44.262295n 0 44.312295n {vdd} 47.540984n {vdd} 47.590984n {vdd} 50.819672n {vdd} 50.869672n 0 54.098361n 0 54.148361n {vdd} 57.377049n {vdd} 57.427049n {vdd} 60.655738n {vdd} 60.705738n 0 63.934426n 0 63.984426n 0 67.213115n 0 67.263115n {vdd} 70.491803n {vdd} 70.541803n {vdd} 73.770492n {vdd} 73.820492n 0 77.049180n 0 77.099180n {vdd} 80.327869n {vdd} 80.377869n 0 83.606557n 0 83.656557n {vdd} 86.885246n {vdd} 86.935246n {vdd} 90.163934n {vdd} 90.213934n {vdd} 93.442623n {vdd} 93.492623n {vdd} 96.721311n {vdd} 96.771311n 0 100.000000n 0 100.050000n 0 103.278689n 0 103.328689n {vdd} 104.918033n {vdd}) r=0
vcode3 code_src3 0 pwl(0.000000n 0 1.639344n 0 1.689344n 0 4.918033n 0 4.968033n {vdd} 8.196721n {vdd} 8.246721n {vdd} 11.475410n {vdd} 11.525410n 0 14.754098n 0 14.804098n {vdd} 18.032787n {vdd} 18.082787n 0 21.311475n 0 21.361475n 0 24.590164n 0 24.640164n 0 27.868852n 0 27.918852n {vdd} 31.147541n {vdd} 31.197541n 0 34.426230n 0 34.476230n 0 37.704918n 0 37.754918n 0 40.983607n 0 41.033607n {vdd} 44.262295n {vdd} 44.312295n 0 47.540984n 0 47.590984n {vdd} 50.819672n {vdd} 50.869672n {vdd} 54.098361n {vdd} 54.148361n {vdd} 57.377049n {vdd} 57.427049n 0 60.655738n 0 60.705738n 0 63.934426n 0 63.984426n {vdd} 67.213115n {vdd} 67.263115n 0 70.491803n 0 70.541803n {vdd} 73.770492n {vdd} 73.820492n {vdd} 77.049180n {vdd} 77.099180n {vdd} 80.327869n {vdd} 80.377869n 0 83.606557n 0 83.656557n {vdd} 86.885246n {vdd} 86.935246n {vdd} 90.163934n {vdd} 90.213934n {vdd} 93.442623n {vdd} 93.492623n 0 96.721311n 0 96.771311n {vdd} 100.000000n {vdd} 100.050000n 0 103.278689n 0 103.328689n 0 104.918033n 0) r=0
vcode4 code_src4 0 pwl(0.000000n 0 1.639344n 0 1.689344n 0 4.918033n 0 4.968033n {vdd} 8.196721n {vdd} 8.246721n {vdd} 11.475410n {vdd} 11.525410n 0 14.754098n 0 14.804098n 0 18.032787n 0 18.082787n 0 21.311475n 0 21.361475n {vdd} 24.590164n {vdd} 24.640164n {vdd} 27.868852n {vdd} 27.918852n {vdd} 31.147541n {vdd} 31.197541n {vdd} 34.426230n {vdd} 34.476230n {vdd} 37.704918n {vdd} 37.754918n 0 40.983607n 0 41.033607n 0 44.262295n 0 44.312295n 0 47.540984n 0 47.590984n {vdd} 50.819672n {vdd} 50.869672n {vdd} 54.098361n {vdd} 54.148361n {vdd} 57.377049n {vdd} 57.427049n 0 60.655738n 0 60.705738n 0 63.934426n 0 63.984426n {vdd} 67.213115n {vdd} 67.263115n {vdd} 70.491803n {vdd} 70.541803n {vdd} 73.770492n {vdd} 73.820492n 0 77.049180n 0 77.099180n 0 80.327869n 0 80.377869n 0 83.606557n 0 83.656557n 0 86.885246n 0 86.935246n 0 90.163934n 0 90.213934n {vdd} 93.442623n {vdd} 93.492623n {vdd} 96.721311n {vdd} 96.771311n {vdd} 100.000000n {vdd} 100.050000n 0 103.278689n 0 103.328689n 0 104.918033n 0) r=0
vcode5 code_src5 0 pwl(0.000000n 0 1.639344n 0 1.689344n {vdd} 4.918033n {vdd} 4.968033n {vdd} 8.196721n {vdd} 8.246721n {vdd} 11.475410n {vdd} 11.525410n {vdd} 14.754098n {vdd} 14.804098n 0 18.032787n 0 18.082787n 0 21.311475n 0 21.361475n 0 24.590164n 0 24.640164n {vdd} 27.868852n {vdd} 27.918852n {vdd} 31.147541n {vdd} 31.197541n {vdd} 34.426230n {vdd} 34.476230n 0 37.704918n 0 37.754918n 0 40.983607n 0 41.033607n 0 44.262295n 0 44.312295n {vdd} 47.540984n {vdd} 47.590984n {vdd} 50.819672n {vdd} 50.869672n {vdd} 54.098361n {vdd} 54.148361n 0 57.377049n 0 57.427049n 0 60.655738n 0 60.705738n 0 63.934426n 0 63.984426n 0 67.213115n 0 67.263115n {vdd} 70.491803n {vdd} 70.541803n {vdd} 73.770492n {vdd} 73.820492n {vdd} 77.049180n {vdd} 77.099180n 0 80.327869n 0 80.377869n 0 83.606557n 0 83.656557n 0 86.885246n 0 86.935246n {vdd} 90.163934n {vdd} 90.213934n {vdd} 93.442623n {vdd} 93.492623n {vdd} 96.721311n {vdd} 96.771311n 0 100.000000n 0 100.050000n 0 103.278689n 0 103.328689n 0 104.918033n 0) r=0
