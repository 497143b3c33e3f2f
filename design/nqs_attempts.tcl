# The attempts of the NQS study (NQS study): each a geometry of the search
# of punvar size, whose least block, or best failing count, punvar study
# predicts, runs as a lumped schematic on the kit cards, with
# acnqsmod = 1 and with its fingers cut into sections, and, for the best
# attempt, draws and restores. ratio is a single's bypass ratio.
set attempts {
    short_single {
        form single_n l 0.5 w 5 ratio 4.5
        text "a single_n at the shortest gate length, whose channel follows at 2.44 GHz"
    }
    gate_at_rf {
        form pair_p l 0.5 w 5 ratio {}
        text "pair_p at the shortest gate length, the gate at rf and no junction there"
    }
    nearest_single {
        form single_n l 1 w 7 ratio 4.5
        text "single_n at the shortest gate length whose kit phase range nears the guarded line"
    }
}
