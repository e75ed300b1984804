# Stub file with a failing test

package require tcltest
namespace import ::tcltest::*

test fail-1 {one and one make two} -body {
    expr {1 + 1}
} -result 2

test fail-2 {one and one make three} -body {
    expr {1 + 1}
} -result 3

cleanupTests
