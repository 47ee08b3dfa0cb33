* supplies; iref from its own reference supply, never vdda
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vref_supply vref 0 1.5
iref vref IREF dc 10u
rref vref IREF 10meg
cref vref IREF 1p
