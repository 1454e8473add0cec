+ tox_nom = 4.1e-9
.param tox_ratio = 1
