* DECANT supplies and input resistors for the partial benches

* supplies, ideal reference and logic levels
vdd vdda 0 {vdd}
iref vdda iref 1u
ven bias_en 0 {vdd}
vboost boost 0 0

* range low; a bench alters it to {vdd} for its range-high figures
vrange range 0 0

* 10 kohm per side from the bench's sources sp and sn
rsp sp inp 10k
rsn sn inn 10k
