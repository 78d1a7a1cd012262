* Ideal stand-in for the extracted string: 1 MOhm from p to t10 and 5 MOhm from t10 to n, 1000 ppm/K
.subckt poly_string p n t10 vss
r1 p t10 1meg tc1=1e-3
r2 t10 n 5meg tc1=1e-3
.ends
