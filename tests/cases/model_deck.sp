test deck for the model bench's assembler
.param charge_ac=160
.include $ROOT/tests/cases/model_deck.inc
vin in 0 {charge_ac}
.end
