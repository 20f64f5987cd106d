* ss_cold temp=0.0 sample 70002
.option seed=70002 method=gear
