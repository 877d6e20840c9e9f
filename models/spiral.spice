* spiral inductor model of pemrfcells, written by pemrf build from
* crates/cells/src/spiral/model.rs; edit the generator, not this file
* valid from dc to 7.2 GHz; skin, crowding and the inductance's fall taken at 2.4 GHz;
* needs .param rsh_tm2
* csub=0 leaves out the substrate network, for a netlist that carries its own

.subckt inductor2 LA LB SUB w=8u s=2u d=60u nr_r=2 tm1=0 underpass=6 shield=0 csub=1
.param pitch = {w + s}
.param outer = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param fill = {(outer - d)/(outer + d)}
.param lsheet = {1.2566370614359173e-6*nr_r*nr_r*(d + outer)/2*1.07/2*(ln(2.29/fill) + 0*fill + 0.19*fill*fill)}
.param length = {16*(sqrt(2) - 1)*(nr_r*(d + w)/2 + pitch*nr_r*(nr_r - 1)/2) + 3e-5 + w + (1.5 - 0.5*sqrt(2))*w - (sqrt(2) - 1)*w - (0.5 + 0.5*sqrt(2))*w - max(sqrt(2)*s, s + 1.6400000000000002e-6)}
.param uplength = {outer/2 + 3e-5 - d/2}
.param frac = {(rsh_tm2 - 0.011)/0.0035}
.param dt = {temper - 27}
.param rs6 = {(0.011 + frac*0.0035)*(1 + 3.8e-3*dt)}
.param rs5 = {(0.018 + frac*0.003)*(1 + 3.7e-3*dt)}
.param rs2 = {(0.088 + frac*0.015)*(1 + 3.5e-3*dt)}
.param rs1 = {(0.11 + frac*0.025)*(1 + 3.4e-3*dt)}
.param xsk6 = {3e-6/sqrt(rs6*3e-6/(3.141592653589793*2.4e9*1.2566370614359173e-6))}
.param sk6 = {xsk6/2*(sinh(xsk6) + sin(xsk6))/(cosh(xsk6) - cos(xsk6))}
.param xsk5 = {2e-6/sqrt(rs5*2e-6/(3.141592653589793*2.4e9*1.2566370614359173e-6))}
.param sk5 = {xsk5/2*(sinh(xsk5) + sin(xsk5))/(cosh(xsk5) - cos(xsk5))}
.param sdc = {1/(1/rs6 + tm1/rs5)}
.param sac = {1/(1/(rs6*sk6) + tm1/(rs5*sk5))}
.param crowd = {(1 - tm1)*(1+3.57059999999999989e-1*pow(nr_r,1.67288999999999999e0)*pow(((nr_r*w+(nr_r-1)*s)/(d+nr_r*w+(nr_r-1)*s)),-1.13128999999999991e0)*pow(w/d,1.21669999999999989e0)*((2.4e9/(3.92619586614058935e5*(w+s)/(w*w)*(rs6)))*(2.4e9/(3.92619586614058935e5*(w+s)/(w*w)*(rs6)))/10)/pow(1+1.99669999999999986e-1*(2.4e9/(3.92619586614058935e5*(w+s)/(w*w)*(rs6)))*(2.4e9/(3.92619586614058935e5*(w+s)/(w*w)*(rs6))),0.75)) + tm1*(1+7.41450000000000053e-1*pow(nr_r,1.68111999999999995e0)*pow(((nr_r*w+(nr_r-1)*s)/(d+nr_r*w+(nr_r-1)*s)),-9.94800000000000018e-1)*pow(w/d,1.04898000000000002e0)*((2.4e9/(3.92619586614058935e5*(w+s)/(w*w)*(rs6)))*(2.4e9/(3.92619586614058935e5*(w+s)/(w*w)*(rs6)))/10)/pow(1+2.65270000000000006e-1*(2.4e9/(3.92619586614058935e5*(w+s)/(w*w)*(rs6)))*(2.4e9/(3.92619586614058935e5*(w+s)/(w*w)*(rs6))),0.75))}
.param rwinding = {sdc*length/w}
.param rextra = {rwinding*(sac/sdc*crowd - 1)}
.param kdc = {(1 - tm1)*(exp(-4.30250000000000007e-2)*pow(3e-6/w,-1.13360000000000006e-2)*pow(((nr_r*w+(nr_r-1)*s)/(d+nr_r*w+(nr_r-1)*s)),1.98480000000000011e-2)*pow(w/d,-6.48599999999999958e-3)) + tm1*(exp(-1.37842999999999993e-1)*pow(7.8e-6/w,-4.65049999999999977e-2)*pow(((nr_r*w+(nr_r-1)*s)/(d+nr_r*w+(nr_r-1)*s)),4.68410000000000007e-2)*pow(w/d,-3.81130000000000010e-2))}
.param kfall = {(1 - tm1)*(exp(-2.84412699999999985e0)*pow(3e-6/w,-6.87348999999999988e-1)*pow(((nr_r*w+(nr_r-1)*s)/(d+nr_r*w+(nr_r-1)*s)),-1.84738999999999987e-1)*pow(w/d,8.15393999999999952e-1)*pow(rs6/1.1e-2,-5.73733999999999966e-1)) + tm1*(exp(-1.64620000000000011e0)*pow(7.8e-6/w,-4.97696000000000027e-1)*pow(((nr_r*w+(nr_r-1)*s)/(d+nr_r*w+(nr_r-1)*s)),-1.20151999999999995e-1)*pow(w/d,7.93305000000000038e-1)*pow(rs6/1.1e-2,-5.13229999999999964e-1))}
.param ldc = {lsheet*kdc}
.param lac = {ldc*exp(-kfall)}
.param line6 = {rs6/w}
.param line5 = {rs5/w}
.param decay = {sqrt(pow(max(floor((w - 1e-6 - 9e-7)/1.96e-6) + 1, 1), 2)/(1.1*w)*(line6 + line5))}
.param roverlap = {line6*line5*w/(line6 + line5) + (line6*line6 + line5*line5)/((line6 + line5)*decay*tanh(decay*w)) + 2*line6*line5/((line6 + line5)*decay*sinh(decay*w))}
.param rboth = {1/(1/rs6 + 1/rs5)}
.param end6 = {line6*line6/((line6 + line5)*decay)}
.param end5 = {line5*line5/((line6 + line5)*decay)}
.param rcut = {(1 - tm1)*(2*roverlap + rs5*s/w - rs6*(s + 2*w)/w) + tm1*(2*end5 + (rs5 - rboth)*s/w + 2*end6 + (rs6 - rboth)*(w + 3.2800000000000004e-6)/w)}
.param rbridges = {(nr_r - 1)*rcut + tm1*(end6 + end5)}
.param gunder = {max(0, min(1, 1 - underpass + 1))/rs1 + max(0, min(1, 2 - underpass + 1))/rs2 + max(0, min(1, 3 - underpass + 1))/rs2 + max(0, min(1, 4 - underpass + 1))/rs2 + max(0, min(1, 5 - underpass + 1))/rs2 + max(0, min(1, 6 - underpass + 1))/rs5}
.param rvias = {max(0, min(1, 1 - underpass + 1))*2*9/pow(max(floor((w - 1e-7 - 1.9e-7)/4.8e-7) + 1, 1), 2) + max(0, min(1, 2 - underpass + 1))*2*9/pow(max(floor((w - 1e-7 - 1.9e-7)/4.8e-7) + 1, 1), 2) + max(0, min(1, 3 - underpass + 1))*2*9/pow(max(floor((w - 1e-7 - 1.9e-7)/4.8e-7) + 1, 1), 2) + max(0, min(1, 4 - underpass + 1))*2*9/pow(max(floor((w - 1e-7 - 1.9e-7)/4.8e-7) + 1, 1), 2) + max(0, min(1, 5 - underpass + 1))*2*2.2/pow(max(floor((w - 8.4e-7 - 4.2e-7)/8.4e-7) + 1, 1), 2) + max(0, min(1, 6 - underpass + 1))*(2 - tm1)*1.1/pow(max(floor((w - 1e-6 - 9e-7)/1.96e-6) + 1, 1), 2)}
.param rdc = {rwinding + rbridges + uplength/w/gunder + rvias}
.param xfall = {1.5079644737231007e10*(ldc - lac)}
.param r2 = {rextra*(rextra*rextra + xfall*xfall)/(xfall*xfall)}
.param l2 = {(rextra*rextra + xfall*xfall)/xfall/1.5079644737231007e10}
.param l1 = {ldc - l2}
.param h6 = {1.123e-5 - shield*1.46e-6}
.param h5 = {6.429999999999999e-6 - shield*1.46e-6}
.param atm1 = {(1 - tm1)*(nr_r - 1)*w*(s + 2*w) + tm1*(length*w - (nr_r - 1)*w*(w + 3.2800000000000004e-6))}
.param atm2 = {length*w - (nr_r - 1)*w*w - atm1}
.param hlow = {(1 - tm1)*h6 + tm1*h5}
.param tlow = {1.423e-5 - (1 - tm1)*1.123e-5 - tm1*6.429999999999999e-6}
.param edges = {8*(sqrt(2) - 1)*(outer + d) + 2*(3e-5 + w)}
.param gaps = {8*(sqrt(2) - 1)*(nr_r - 1)*(d + nr_r*w + (nr_r - 1)*s)}
.param cfringe = {edges*3.630216997999999e-11*(3.141592653589793/ln(1 + 2*hlow/tlow + sqrt(2*hlow/tlow*(2*hlow/tlow + 2))) - tlow/(4*hlow)) + 3.630216997999999e-11*s*gaps/hlow}
.param cox = {3.630216997999999e-11*(atm2/h6 + atm1/h5) + cfringe}
.param bunder = {max(0, 1 - abs(underpass - 1))*1.04e-6 + max(0, 1 - abs(underpass - 2))*2e-6 + max(0, 1 - abs(underpass - 3))*3.0300000000000002e-6 + max(0, 1 - abs(underpass - 4))*4.06e-6 + max(0, 1 - abs(underpass - 5))*5.0899999999999995e-6 + max(0, 1 - abs(underpass - 6))*6.429999999999999e-6}
.param hunder = {bunder - shield*1.46e-6}
.param tunder = {8.429999999999999e-6 - bunder}
.param cunder = {3.630216997999999e-11*w*(uplength + w)/hunder + 2*(uplength + w)*3.630216997999999e-11*(3.141592653589793/ln(1 + 2*hunder/tunder + sqrt(2*hunder/tunder*(2*hunder/tunder + 2))) - tunder/(4*hunder))}
.param spread = {0.5/(4*sqrt(length*w/3.141592653589793))}
.param rend = {shield*2*rs1*6.25e-2 + (1 - shield)*2*spread}
.param cend = {(1 - shield)*5.268241741e-11/spread/2}
.param ccross = {(nr_r - 1)*w*3.630216997999999e-11*(w/2.8e-6 + tm1*2.439024390243902e0)}
R1 LA n1 {rdc}
L1 n1 n2 {l1}
R2 n2 LB {r2}
L2 n2 LB {l2}
CA LA na {csub*cox/2}
RA na SUB {rend}
CSA na SUB {csub*cend}
CB LB nb {csub*cox/2}
CU LB nb {csub*cunder}
RB nb SUB {rend}
CSB nb SUB {csub*cend}
CX LA LB {ccross}
.ends inductor2
