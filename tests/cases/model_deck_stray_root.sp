test deck with $ROOT outside an include
vin in 0 1
.param path=$ROOT
.end
