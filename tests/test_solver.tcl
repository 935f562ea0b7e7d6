# Linear solver of the PGA bench decks

# Solver that a deck asks ngspice for: klu when an .option line names it, sparse otherwise
proc deck_solver {path} {
    if {![file readable $path]} {
        error "solver: cannot read $path"
    }
    set lines [split [read_text $path] \n]
    if {[lsearch -regexp $lines {^\.end\s*$}] < 0} {
        error "solver: $path has no .end line"
    }
    set solver sparse
    foreach line $lines {
        if {![regexp -nocase {^\.options?\s+(.*)$} [string trim $line] -> words]} {
            continue
        }
        foreach word [split [string tolower $words] " \t"] {
            if {$word in {klu sparse}} {
                set solver $word
            }
        }
    }
    return $solver
}

# Write a made-up deck with these lines between its title and .end
proc solver_deck {name args} {
    return [scratch_file solver/$name.sp [join [list "* $name" "V1 a 0 1" "R1 a 0 1k" {*}$args ".end"] \n]]
}

# Generated decks
test "the loop deck runs on the default solver, because KLU reads its open-loop break wrong" {deck_solver [file join $::root benches loop.sp]} -result sparse
test "the control deck asks for KLU" {deck_solver [file join $::root benches control.sp]} -result klu

# Made-up decks
test "a deck with .option klu asks for KLU" {deck_solver [solver_deck klu ".option bypass=1" ".option klu"]} -result klu
test "KLU among other options is found" {deck_solver [solver_deck klu_among ".OPTIONS bypass=1 KLU"]} -result klu
test "a deck without the option runs on the default solver" {deck_solver [solver_deck plain ".option bypass=1"]} -result sparse
test "a commented-out option does not count" {deck_solver [solver_deck commented "* .option klu"]} -result sparse
test "a later .option sparse wins over klu" {deck_solver [solver_deck both ".option klu" ".option sparse"]} -result sparse
test "an option named like klu does not count" {deck_solver [solver_deck lookalike ".option kluge=1"]} -result sparse
test "a missing deck fails" {deck_solver [file join $::scratch solver no_such.sp]} -error "solver: cannot read *"
test "a deck cut short before .end fails" {
    deck_solver [scratch_file solver/cut.sp "* cut\nV1 a 0 1\n.option klu\n"]
} -error "solver: * has no .end line"
