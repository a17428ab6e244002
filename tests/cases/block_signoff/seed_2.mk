export OR_SEED = 2
