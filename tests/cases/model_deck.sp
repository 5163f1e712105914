* Deck for the composition test
.include $ROOT/tests/cases/model_include.spice
Xtop a b level
.control
tran 1n 10n
.endc
.end
