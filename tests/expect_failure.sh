# Sourced by the shell tests of a bench or verb, which set out, what and fail().
# expect_failure STATUS MESSAGE: a non-zero exit, MESSAGE on stderr and no figure printed
expect_failure() {
    [ "$1" -ne 0 ] || fail "exited 0: $(cat "$out/stdout" "$out/stderr")"
    grep -q "$2" "$out/stderr" || fail "no '$2' in: $(cat "$out/stderr")"
    [ ! -s "$out/stdout" ] || fail "figures were printed: $(cat "$out/stdout")"
    echo "$what failed as expected"
}
