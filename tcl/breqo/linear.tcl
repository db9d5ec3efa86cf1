# ==============================================================================
# linear.tcl  --  least squares on column lists
# ==============================================================================

# Vectors are plain Tcl lists and a matrix is a list of its columns, which is
# how the fits build their design matrices.

namespace eval ::breqo::linear {}

# dot a b: inner product of two vectors
proc ::breqo::linear::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# axpy alpha x y: alpha*x + y
proc ::breqo::linear::axpy {alpha x y} {
    lmap u $x v $y {expr {$alpha * $u + $v}}
}

# scale alpha x: alpha*x
proc ::breqo::linear::scale {alpha x} {
    lmap u $x {expr {$alpha * $u}}
}

# norm x: Euclidean norm
proc ::breqo::linear::norm {x} {
    return [expr {sqrt([dot $x $x])}]
}

# qr columns: modified Gram-Schmidt QR, returns {q r} with r as a row list
proc ::breqo::linear::qr {columns} {
    set count [llength $columns]
    set q {}
    set r [lrepeat $count [lrepeat $count 0.0]]

    for {set j 0} {$j < $count} {incr j} {
        set v [lindex $columns $j]
        set original [norm $v]
        if {$original == 0.0} {
            error "least squares: column $j is zero"
        }

        # Two passes keep the columns orthogonal when the pole terms lie
        # close to the tones.
        for {set pass 0} {$pass < 2} {incr pass} {
            for {set i 0} {$i < $j} {incr i} {
                set qi [lindex $q $i]
                set c [dot $qi $v]
                set v [axpy [expr {-$c}] $qi $v]
                lset r $i $j [expr {[lindex $r $i $j] + $c}]
            }
        }

        set length [norm $v]
        if {$length <= 1e-11 * $original} {
            error "least squares: column $j is linearly dependent on the others"
        }
        lset r $j $j $length
        lappend q [scale [expr {1.0 / $length}] $v]
    }
    return [list $q $r]
}

# project q y: y minus its projection on orthonormal columns q
proc ::breqo::linear::project {q y} {
    foreach qi $q {
        set y [axpy [expr {-[dot $qi $y]}] $qi $y]
    }
    return $y
}

# lsq columns y: least-squares coefficients and residual, returns {coefficients residual}
proc ::breqo::linear::lsq {columns y} {
    lassign [qr $columns] q r
    set z {}
    foreach qi $q {
        set c [dot $qi $y]
        lappend z $c
        set y [axpy [expr {-$c}] $qi $y]
    }

    set count [llength $z]
    set x [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $z $i]
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $r $i $k] * [lindex $x $k]}]
        }
        lset x $i [expr {$sum / [lindex $r $i $i]}]
    }
    return [list $x $y]
}

# solve matrix b: solve a small square system (rows), partial pivoting
proc ::breqo::linear::solve {matrix b} {
    set size [llength $b]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $b $i]]
    }

    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $k] == 0.0} {
            error "linear system is singular"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
        }

        set top [lindex $matrix $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $top $k]}]
            lset matrix $i [lmap a [lindex $matrix $i] t $top {expr {$a - $factor * $t}}]
        }
    }

    set x [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set k [expr {$i + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $i $k] * [lindex $x $k]}]
        }
        lset x $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $x
}
