.model lna_fit lna
+ c01=1.20212e-12
+ r1=999.996
+ gm=0.058714
+ code=15
+ gm_exponent=0
+ noise_current=0
+ spare=12
