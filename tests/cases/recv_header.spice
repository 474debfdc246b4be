* model header of the Environment tests
.temp 25
