* staircase: +-0.8, +-0.6, either side of both sub-ADC thresholds, +-0.05, +-0.4 V, alternating sign
vinp inp_s 0 pwl(0 0.9
+ 5080n 0.9000 5080.2n 1.3000
+ 5180n 1.3000 5180.2n 0.5000
+ 5280n 0.5000 5280.2n 1.2000
+ 5380n 1.2000 5380.2n 0.6000
+ 5480n 0.6000 5480.2n 1.0050
+ 5580n 1.0050 5580.2n 0.7950
+ 5680n 0.7950 5680.2n 0.9950
+ 5780n 0.9950 5780.2n 0.8050
+ 5880n 0.8050 5880.2n 0.9250
+ 5980n 0.9250 5980.2n 0.8750
+ 6080n 0.8750 6080.2n 1.1000
+ 6180n 1.1000 6180.2n 0.7000)
vinn inn_s 0 pwl(0 0.9
+ 5080n 0.9000 5080.2n 0.5000
+ 5180n 0.5000 5180.2n 1.3000
+ 5280n 1.3000 5280.2n 0.6000
+ 5380n 0.6000 5380.2n 1.2000
+ 5480n 1.2000 5480.2n 0.7950
+ 5580n 0.7950 5580.2n 1.0050
+ 5680n 1.0050 5680.2n 0.8050
+ 5780n 0.8050 5780.2n 0.9950
+ 5880n 0.9950 5880.2n 0.8750
+ 5980n 0.8750 5980.2n 0.9250
+ 6080n 0.9250 6080.2n 0.7000
+ 6180n 0.7000 6180.2n 1.1000)
