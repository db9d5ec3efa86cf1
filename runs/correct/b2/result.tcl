set result(caps) {A 56 B 128 C 49 D 128 E 8 G 25}
set result(gain_db) 9.99627176549102
set result(f0) 400076.4821411712
set result(q) 6.4149613522875875
set result(objective) 0.0
set result(evaluations) 4
set result(wall_s) 206
