* NAND2xp5 probes of input skew and multiple-input switching
.include "{models}"
.include "{netlist}"
.temp 25
.param vdd=0.7 loadff=1.44 rising=1 hold=0 skew=0 start=60e-12
.param a0={{vdd*(1-rising)}} a1={{vdd*rising}}
.param b0={{hold*vdd+(1-hold)*a0}} b1={{hold*vdd+(1-hold)*a1}}
.param ta={{start}} tb={{start+skew*1e-12}}

* PREDRIVER20.5 EDGE AT 20 PS SLEW
va a 0 pwl(0 {{a0}} {{ta}} {{a0}} {{ta+1.5e-12}} {{a0+(a1-a0)*0.03}} {{ta+2.5e-12}} {{a0+(a1-a0)*0.1}}
+ {{ta+3.375e-12}} {{a0+(a1-a0)*0.158744}} {{ta+4.375e-12}} {{a0+(a1-a0)*0.221271}} {{ta+5.375e-12}} {{a0+(a1-a0)*0.279374}}
+ {{ta+6.375e-12}} {{a0+(a1-a0)*0.333513}} {{ta+7.375e-12}} {{a0+(a1-a0)*0.3841}} {{ta+8.5e-12}} {{a0+(a1-a0)*0.437223}}
+ {{ta+10.75e-12}} {{a0+(a1-a0)*0.533203}} {{ta+12e-12}} {{a0+(a1-a0)*0.58153}} {{ta+13.25e-12}} {{a0+(a1-a0)*0.626864}}
+ {{ta+16e-12}} {{a0+(a1-a0)*0.717883}} {{ta+19e-12}} {{a0+(a1-a0)*0.806555}} {{ta+22.5e-12}} {{a0+(a1-a0)*0.9}}
+ {{ta+24.875e-12}} {{a0+(a1-a0)*0.958983}} {{ta+26.625e-12}} {{a1}})
vb b 0 pwl(0 {{b0}} {{tb}} {{b0}} {{tb+1.5e-12}} {{b0+(b1-b0)*0.03}} {{tb+2.5e-12}} {{b0+(b1-b0)*0.1}}
+ {{tb+3.375e-12}} {{b0+(b1-b0)*0.158744}} {{tb+4.375e-12}} {{b0+(b1-b0)*0.221271}} {{tb+5.375e-12}} {{b0+(b1-b0)*0.279374}}
+ {{tb+6.375e-12}} {{b0+(b1-b0)*0.333513}} {{tb+7.375e-12}} {{b0+(b1-b0)*0.3841}} {{tb+8.5e-12}} {{b0+(b1-b0)*0.437223}}
+ {{tb+10.75e-12}} {{b0+(b1-b0)*0.533203}} {{tb+12e-12}} {{b0+(b1-b0)*0.58153}} {{tb+13.25e-12}} {{b0+(b1-b0)*0.626864}}
+ {{tb+16e-12}} {{b0+(b1-b0)*0.717883}} {{tb+19e-12}} {{b0+(b1-b0)*0.806555}} {{tb+22.5e-12}} {{b0+(b1-b0)*0.9}}
+ {{tb+24.875e-12}} {{b0+(b1-b0)*0.958983}} {{tb+26.625e-12}} {{b1}})

vdd vdd 0 {{vdd}}
vss vss 0 0
xdut vss vdd a b y NAND2xp5_ASAP7_75t_R
cload y 0 {{loadff*1e-15}}

.control
set num_threads=1

* SKEW SWEEP AT 1.44 FF
alterparam loadff=1.44
alterparam hold=0
foreach direction 1 0
  alterparam rising=$direction
  foreach offset -40 -20 0 20 40
    alterparam skew=$offset
    reset
    tran 0.5p 250p
    meas tran ta when v(a)=0.35 cross=1
    meas tran tb when v(b)=0.35 cross=1
    meas tran ty when v(y)=0.35 cross=1
    echo POINT 1 $direction $offset $&ta $&tb $&ty
    destroy all
  end
end

* LOAD SWEEP, BOTH INPUTS OR A ALONE
alterparam skew=0
foreach direction 1 0
  alterparam rising=$direction
  foreach load 0.72 2.88 11.52 23.04 46.08
    alterparam loadff=$load
    foreach alone 0 1
      alterparam hold=$alone
      reset
      tran 0.5p 600p
      meas tran ta when v(a)=0.35 cross=1
      meas tran ty when v(y)=0.35 cross=1
      echo POINT 2 $direction $load $alone $&ta $&ty
      destroy all
    end
  end
end
quit
.endc
.end
