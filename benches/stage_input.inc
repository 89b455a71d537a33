* staircase: +-0.8, +-0.6, either side of both sub-ADC thresholds, +-0.05, +-0.4 V, alternating sign
vinp inp_s 0 pwl(0 0.9
+ 4080n 0.9000 4080.2n 1.3000
+ 4180n 1.3000 4180.2n 0.5000
+ 4280n 0.5000 4280.2n 1.2000
+ 4380n 1.2000 4380.2n 0.6000
+ 4480n 0.6000 4480.2n 1.0050
+ 4580n 1.0050 4580.2n 0.7950
+ 4680n 0.7950 4680.2n 0.9950
+ 4780n 0.9950 4780.2n 0.8050
+ 4880n 0.8050 4880.2n 0.9250
+ 4980n 0.9250 4980.2n 0.8750
+ 5080n 0.8750 5080.2n 1.1000
+ 5180n 1.1000 5180.2n 0.7000)
vinn inn_s 0 pwl(0 0.9
+ 4080n 0.9000 4080.2n 0.5000
+ 4180n 0.5000 4180.2n 1.3000
+ 4280n 1.3000 4280.2n 0.6000
+ 4380n 0.6000 4380.2n 1.2000
+ 4480n 1.2000 4480.2n 0.7950
+ 4580n 0.7950 4580.2n 1.0050
+ 4680n 1.0050 4680.2n 0.8050
+ 4780n 0.8050 4780.2n 0.9950
+ 4880n 0.9950 4880.2n 0.8750
+ 4980n 0.8750 4980.2n 0.9250
+ 5080n 0.9250 5080.2n 0.7000
+ 5180n 0.7000 5180.2n 1.1000)
