* ff_hot temp=70.0 sample 70001
.option seed=70001 method=gear
