* bias current of one TIA, sunk at its IBIAS pin; the top level feeds twice this
.param ibias_tia = 20u
