* Global parameters with a comment inside the statement
.param
* tox corners
+ tox_nom = 4.1e-9
+ tox_ratio = {tox_nom/4.0e-9}
.option scale=1.0u
.func twice(x) {2*x}
