* KLARA four-channel bench body, driven at {ip}

xklara in1 in2 in3 in4 out vctl range 0 klara

* electrodes: quarter-disk sources 90 degrees apart
iel1 0 el1 sin(0 {ip} 615 0 0 0)
iel2 0 el2 sin(0 {ip} 615 0 0 90)
iel3 0 el3 sin(0 {ip} 615 0 0 180)
iel4 0 el4 sin(0 {ip} 615 0 0 270)
cel1 el1 0 20n
cel2 el2 0 20n
cel3 el3 0 20n
cel4 el4 0 20n
rel1 el1 0 1meg
rel2 el2 0 1meg
rel3 el3 0 1meg
rel4 el4 0 1meg

* input ammeters, positive into the rectifier
vmeter_1 el1 in1 0
vmeter_2 el2 in2 0
vmeter_3 el3 in3 0
vmeter_4 el4 in4 0

* load
rload out 0 47k
cload out 0 100n

* control rail from the output
vmeter_control out vctl 0
