* reference current into the IBIAS pin of the receiver, which feeds the one
* bias branch of both TIAs
.param ibias_ref = 20u
