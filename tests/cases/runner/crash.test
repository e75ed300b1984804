# Stub file that stops with an error

package require tcltest
namespace import ::tcltest::*

test crash-1 {one and one make two} -body {
    expr {1 + 1}
} -result 2

# Stop before the summary
error "the stub stops here"
