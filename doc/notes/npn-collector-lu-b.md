# Q1's collector contact and the substrate ties

The first drawn core gave `lu_b_violations = 2` in our own check while the kit deck passed. The npn13G2 PCell draws its collector contact as an N+ Activ strip outside any well, and Q1's strip ended more than 20 um from the nearest contacted tie, which sat under the npn pair below. The kit deck counts the transistor's own uncontacted p+ ring as a tie, so it cannot see this. A ptap1 now sits on the centre line between the two Q1, joined to VSS by a Metal4 spine down to the Metal5 bar, and every collector strip is within reach of it or of the ties under the loop transistors.
