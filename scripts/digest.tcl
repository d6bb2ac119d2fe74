# Content digests, the one place for them: the Liberty's (char/content.tcl) and the reports'
# (scripts/content_digest.tcl) freshness are both told by SHA-256 of what they were made from.
#   digest::sha_text TEXT      SHA-256 of a text (hex)
#   digest::sha_file FILE      SHA-256 of a file's bytes (kept per path, size and time: a file
#                              read for every cell/corner pair is hashed once)
#   digest::ngspice_version    the version ngspice -v names (e.g. ngspice-45)
namespace eval digest {
    variable file_cache [dict create]
    variable ngspice ""
}
proc digest::sha_text {text} { return [lindex [exec sha256sum << $text] 0] }
proc digest::sha_file {file} {
    variable file_cache
    if {![file isfile $file]} { error "digest: no file $file" }
    set key [list [file normalize $file] [file size $file] [file mtime $file]]
    if {![dict exists $file_cache $key]} { dict set file_cache $key [lindex [exec sha256sum $file] 0] }
    return [dict get $file_cache $key]
}
proc digest::ngspice_version {} {
    variable ngspice
    if {$ngspice eq ""} {
        catch {exec ngspice -v 2>@1} out
        if {![regexp {ngspice-\S+} $out ngspice]} { error "digest: ngspice -v names no version: [string range $out 0 200]" }
    }
    return $ngspice
}
