# a module that the declared order does not hold
namespace eval punvar::nokit {}
