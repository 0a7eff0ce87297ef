namespace eval files {}

proc files::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a copy of a folder with some runs taken out and others written anew, changes giving each
# such run its writer and options, where the writer takes the run's path first
proc files::vary_folder {from folder {changes {}} {removed {}}} {
    file delete -force $folder
    file copy $from $folder
    foreach name $removed {
        file delete [file join $folder $name.txt]
    }
    dict for {name command} $changes {
        {*}[linsert $command 1 [file join $folder $name.txt]]
    }
    return $folder
}
