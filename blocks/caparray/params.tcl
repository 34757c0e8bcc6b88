set params {
    cin  {kind mim w 11 l 11 units 2}
    cout {kind mim w 11 l 11 units 8}
    cs   {kind mim w 11 l 11 units 2}
}

# active units in rows and columns, spacing between capm edges and dummy rings
set array {rows 3 columns 4 spacing 1.5 dummies 1}
