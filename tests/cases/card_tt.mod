.model lna_fit lna
+ c01=1.36938157e-12
+ r1=1246.89812
+ gm=0.0754338209
+ code=16
+ gm_exponent=0.412571146
+ noise_current=9.2392582e-13
+ spare=-2.5e-7
