* ff_hot temp=0.0 sample 70001
.option seed=70001 method=gear
