# Stub file that ends a second late

package require tcltest
namespace import ::tcltest::*

# Wait a second
after 1000

test late-1 {one and one make two} -body {
    expr {1 + 1}
} -result 2

cleanupTests
