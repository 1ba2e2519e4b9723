
kit ihp-sg13g2

xfmr1 {
    f0 30g
    L1 225p
    L2 312p
    k 0.182
    Q1 10
    Q2 5
    C1 125f
    C2 {90f
    primary {metal TopMetal2 turns 1 width 8u spacing 0 diameter 100u}
    secondary {metal TopMetal2 turns 2 width 2.5u spacing 2.5u diameter 36u}
    underpass {metal TopMetal1 width 3u}
}
