# frequency tables of 32 codes for the code-search tests
proc rising_table {code} {
    return [expr {0.7e9 * pow(1.03, $code)}]
}
proc falling_table {code} {
    return [expr {0.8e9 * pow(0.97, $code)}]
}
proc curved_table {code} {
    return [expr {0.6e9 + 0.9e9 * pow($code / 31.0, 3)}]
}
proc kinked_table {code} {
    return [expr {$code < 20 ? 0.9e9 + 1e6 * $code : 0.919e9 + 40e6 * ($code - 19)}]
}
proc counted {function code} {
    incr ::runs
    return [$function $code]
}
