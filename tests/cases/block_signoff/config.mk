export OR_SEED = 1
