* short_tone codes, written by measure/stimulus.py; do not edit
.param tsample=3.27868852459e-09
.param trecord_start=5.90163934426e-08
.param trecord_stop=8.52459016393e-08
vcode0 code_src0 0 pwl(0.000000n 0 1.639344n 0 1.689344n {vdd} 4.918033n {vdd} 4.968033n 0 8.196721n 0 8.246721n {vdd} 11.475410n {vdd} 11.525410n {vdd} 14.754098n {vdd} 14.804098n 0 18.032787n 0 18.082787n {vdd} 21.311475n {vdd} 21.361475n 0 24.590164n 0 24.640164n 0 26.229508n 0) r=0
vcode1 code_src1 0 pwl(0.000000n {vdd} 1.639344n {vdd} 1.689344n 0 4.918033n 0 4.968033n {vdd} 8.196721n {vdd} 8.246721n {vdd} 11.475410n {vdd} 11.525410n 0 14.754098n 0 14.804098n {vdd} 18.032787n {vdd} 18.082787n 0 21.311475n 0 21.361475n 0 24.590164n 0 24.640164n {vdd} 26.229508n {vdd}) r=0
vcode2 code_src2 0 pwl(0.000000n 0 1.639344n 0 1.689344n 0 4.918033n 0 4.968033n {vdd} 8.196721n {vdd} 8.246721n {vdd} 11.475410n {vdd} 11.525410n {vdd} 14.754098n {vdd} 14.804098n {vdd} 18.032787n {vdd} 18.082787n 0 21.311475n 0 21.361475n 0 24.590164n 0 24.640164n 0 26.229508n 0) r=0
vcode3 code_src3 0 pwl(0.000000n {vdd} 1.639344n {vdd} 1.689344n 0 4.918033n 0 4.968033n 0 8.196721n 0 8.246721n {vdd} 11.475410n {vdd} 11.525410n 0 14.754098n 0 14.804098n {vdd} 18.032787n {vdd} 18.082787n {vdd} 21.311475n {vdd} 21.361475n 0 24.590164n 0 24.640164n {vdd} 26.229508n {vdd}) r=0
vcode4 code_src4 0 pwl(0.000000n 0 1.639344n 0 1.689344n 0 4.918033n 0 4.968033n {vdd} 8.196721n {vdd} 8.246721n {vdd} 11.475410n {vdd} 11.525410n {vdd} 14.754098n {vdd} 14.804098n {vdd} 18.032787n {vdd} 18.082787n 0 21.311475n 0 21.361475n 0 24.590164n 0 24.640164n 0 26.229508n 0) r=0
vcode5 code_src5 0 pwl(0.000000n 0 1.639344n 0 1.689344n {vdd} 4.918033n {vdd} 4.968033n {vdd} 8.196721n {vdd} 8.246721n {vdd} 11.475410n {vdd} 11.525410n {vdd} 14.754098n {vdd} 14.804098n 0 18.032787n 0 18.082787n 0 21.311475n 0 21.361475n 0 24.590164n 0 24.640164n 0 26.229508n 0) r=0
