set result(caps) {A 49 B 128 C 56 D 128 E 8 G 25}
set result(gain_db) 9.99524655967393
set result(f0) 400148.98972561286
set result(q) 6.419342664390084
set result(objective) 0.0
set result(evaluations) 106
set result(wall_s) 3155
