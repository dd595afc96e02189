# Tests of the model pool

source [file join [file dirname [info script]] setup.tcl]

# Make a scratch folder
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set pool_scratch_root $::env(TMPDIR)
} else {
    set pool_scratch_root /tmp
}
set pool_scratch [file join $pool_scratch_root subrix-pool-test-[pid]]
file delete -force $pool_scratch
file mkdir $pool_scratch
puts "pool tests: scratch folder $pool_scratch"

set pool_biases {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5}
set pool_saved_worker $::subrix::commands::worker_program

# Reset the command state into the scratch build folder
proc pool_reset {} {
    set ::subrix::commands::vars $::subrix::commands::defaults
    dict set ::subrix::commands::vars build [file join $::pool_scratch build]
    set ::subrix::commands::devices {}
    set ::subrix::commands::benches {}
    set ::subrix::commands::results {}
    set ::subrix::commands::figures {}
    set ::subrix::commands::worker_program $::pool_saved_worker
}

# Give the message of a failing script
proc pool_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Write a scratch file
proc pool_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a file
proc pool_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Define the device and the bench of the synthetic jobs
proc pool_define {} {
    pool_reset
    define_device npn13g2 -subckt npn13G2 -geometry {Nx {1 10}}
    define_bench cold -vbe 0 -vsc $::pool_biases
}

# Give the card of one geometry at typ and 27 C
proc pool_card {nx} {
    set subckt [dict get $::subrix::commands::devices npn13g2 definition]
    set multipliers [dict get [::subrix::commands::read_corner_section] params]
    return [::subrix::kit::element_table $subckt $nx $multipliers 27]
}

# Give the fitted frequencies of the standard bench
proc pool_frequencies {} {
    set frequencies {}
    for {set index 0} {$index < 31} {incr index} {
        lappend frequencies [expr {1e8 * pow(10, $index / 10.0)}]
    }
    return $frequencies
}

# Give data whose first cycle turns Rsux negative
#
# Each fitted bias is an exact compliance line, and Ctot rises while tau_js
# falls over the biases, so the regression of Ctot against tau_js has a
# negative slope. Scale sets the slope apart between models.
proc pool_stop_data {scale} {
    set biases {0 -0.5 -1.0 -1.5 -2.0 -2.5}
    set data [dict create freq [pool_frequencies] biases $biases]
    set index 0
    foreach bias $biases {
        set total [expr {1.5e-15 * (1 + 0.05 * $scale * $index)}]
        set tau [expr {1e-12 * (1 - 0.1 * $index)}]
        set points {}
        foreach frequency [pool_frequencies] {
            set omega [expr {2 * acos(-1) * $frequency}]
            set real [expr {1e-6 * ($frequency / 1e9) ** 2 / (1 + ($frequency / 1e10) ** 2)}]
            lappend points [list $real [expr {$omega * ($total - $tau * $real)}]]
        }
        dict set data basis $bias $points
        incr index
    }
    return $data
}

# Give basis B of the card's own network at the fitted points
proc pool_network_data {card} {
    set biases {0 -0.5 -1.0 -1.5 -2.0 -2.5}
    set network [dict create Cscp 0.0]
    foreach key {cjs vds zs Rsu Csu Rcx} {
        dict set network $key [dict get $card $key]
    }
    set data [dict create freq [pool_frequencies] biases $biases]
    foreach bias $biases {
        dict set data basis $bias [::subrix::network::sweep $network [pool_frequencies] $bias]
    }
    return $data
}

# Make a stand-in kit run folder that recorded 2 ms of ngspice
set pool_kit [file join $pool_scratch kit_run]
pool_write [file join $pool_kit run_time_ns] "2000000\n"

# Give the job of one model
proc pool_job {nx data} {
    return [::subrix::commands::model_job pool-token npn13g2 $nx cold $data [pool_card $nx] $::pool_kit 1]
}

# Write a stand-in worker that runs some code before the real worker
#
# The code sees the job as job and the model's name as model.
proc pool_worker {name code} {
    return [pool_write [file join $::pool_scratch workers $name.tcl] [join [list \
        "# Stand-in worker $name of tests/pool.test" \
        [list set real_worker $::pool_saved_worker] \
        "set channel \[open \[lindex \$argv 0\] r\]" \
        "set job \[read \$channel\]" \
        "close \$channel" \
        "set model \[dict get \$job model\]" \
        $code \
        {source $real_worker}] \n]\n]
}

# Write the message of a failure with the scratch folder as SCRATCH
proc pool_scratch_text {text} {
    return [string map [list $::pool_scratch SCRATCH] $text]
}

puts "pool tests: the share of the cores just past each edge"

test pool-1.1 {worker_share with fewer jobs than models runs one worker a job, one run each} -body {
    list [::subrix::commands::worker_share 3 4] [::subrix::commands::worker_share 9 10]
} -result {{3 1} {9 1}}

test pool-1.2 {worker_share with as many jobs as models runs every model at once, one run each} -body {
    list [::subrix::commands::worker_share 4 4] [::subrix::commands::worker_share 2 2]
} -result {{4 1} {2 1}}

test pool-1.3 {worker_share with more jobs than models shares the rest of the cores} -body {
    list [::subrix::commands::worker_share 5 4] [::subrix::commands::worker_share 7 4] \
        [::subrix::commands::worker_share 8 4] [::subrix::commands::worker_share 9 4] \
        [::subrix::commands::worker_share 8 1] [::subrix::commands::worker_share 3 2]
} -result {{4 1} {4 1} {4 2} {4 2} {1 8} {2 1}}

test pool-1.4 {worker_share with jobs 1 runs everything one at a time} -body {
    list [::subrix::commands::worker_share 1 4] [::subrix::commands::worker_share 1 1] \
        [::subrix::commands::worker_share 2 1]
} -result {{1 1} {1 1} {1 2}}

test pool-1.5 {worker_share never keeps more processes busy than jobs} -body {
    set over {}
    for {set jobs 1} {$jobs <= 16} {incr jobs} {
        for {set models 1} {$models <= 12} {incr models} {
            lassign [::subrix::commands::worker_share $jobs $models] workers share
            if {$workers * $share > $jobs || $workers != min($jobs, $models) || $share < 1} {
                lappend over "$jobs $models: $workers x $share"
            }
        }
    }
    set over
} -result {}

test pool-1.6 {worker_share refuses a count that is not a positive integer} -body {
    list [pool_failure {::subrix::commands::worker_share 0 2}] \
        [pool_failure {::subrix::commands::worker_share 2 0}] \
        [pool_failure {::subrix::commands::worker_share eight 2}]
} -result {{subrix: worker_share: jobs '0' is not a positive integer} {subrix: worker_share: models '0' is not a positive integer} {subrix: worker_share: jobs 'eight' is not a positive integer}}

puts "pool tests: synthetic jobs through real workers"

test pool-2.1 {a model whose first cycle turns Rsux negative is a result with its status, cycle and value} -setup pool_define -body {
    set returned [::subrix::commands::run_models [list [list npn13g2_nx1 [pool_job 1 [pool_stop_data 1]]]] 2]
    set result [dict get $returned npn13g2_nx1]
    set extraction [dict get $result extraction]
    puts "pool tests: the stopped model reads: [lindex [dict get $result lines] end]"
    list [dict keys $returned] [dict get $extraction status] \
        [dict get [lindex [dict get $extraction cycles] end] cycle] \
        [expr {[dict get $extraction least_rsux] < 0}] \
        [string match "cycle 1: Rsux = -* (Rsux <= 0)" [dict get $extraction reason]] \
        [dict get $result times decks] [dict get $result times simulated] \
        [dict get $result times ngspice_s] [expr {[dict get $result times method_cpu_s] >= 0}]
} -result {npn13g2_nx1 nonphysical 1 1 1 1 0 0.002 1}

test pool-2.2 {a crashing worker beside a stopping model stops the pool and names its model} -setup pool_define -body {
    set garbled [pool_network_data [pool_card 10]]
    dict set garbled basis -1.0 [lreplace [dict get $garbled basis -1.0] 3 3 {abc 1e-3}]
    set found {}
    foreach order {{1 10} {10 1}} {
        set jobs {}
        foreach nx $order {
            set data [expr {$nx == 1 ? [pool_stop_data 1] : $garbled}]
            lappend jobs [list npn13g2_nx$nx [pool_job $nx $data]]
        }
        lappend found [pool_scratch_text [pool_failure {::subrix::commands::run_models $jobs 2}]]
    }
    set stopped [pool_read [file join $pool_scratch build work typ npn13g2_nx1 model_result.txt]]
    lappend found [dict get $stopped extraction status] [dict size $::subrix::commands::results] \
        [dict size $::subrix::commands::figures]
} -match glob -result {{subrix: model npn13g2_nx10: the worker exited with status 1: *basis at Vsc = -1.0 V* (log SCRATCH/build/work/typ/npn13g2_nx10/model_worker.log)} {subrix: model npn13g2_nx10: the worker exited with status 1: *basis at Vsc = -1.0 V* (log SCRATCH/build/work/typ/npn13g2_nx10/model_worker.log)} nonphysical 0 0}

test pool-2.3 {two crashing workers name the first model and count the other} -setup pool_define -body {
    set ::subrix::commands::worker_program [pool_worker crash_all {
        puts stderr "subrix: planted crash of $model"
        exit 3
    }]
    pool_scratch_text [pool_failure {::subrix::commands::run_models [list \
        [list npn13g2_nx1 [pool_job 1 [pool_stop_data 1]]] \
        [list npn13g2_nx10 [pool_job 10 [pool_stop_data 2]]]] 2}]
} -cleanup pool_reset -result {subrix: model npn13g2_nx1: the worker exited with status 3: planted crash of npn13g2_nx1 (log SCRATCH/build/work/typ/npn13g2_nx1/model_worker.log) (1 more model workers failed: npn13g2_nx10)}

test pool-2.4 {a worker killed by a signal stops the pool} -setup pool_define -body {
    set ::subrix::commands::worker_program [pool_worker killed {
        if {$model eq "npn13g2_nx10"} {
            exec kill -KILL [pid]
        }
    }]
    pool_scratch_text [pool_failure {::subrix::commands::run_models [list \
        [list npn13g2_nx1 [pool_job 1 [pool_stop_data 1]]] \
        [list npn13g2_nx10 [pool_job 10 [pool_stop_data 2]]]] 1}]
} -cleanup pool_reset -match glob -result {subrix: model npn13g2_nx10: the worker exited with status 137* (log SCRATCH/build/work/typ/npn13g2_nx10/model_worker.log)}

test pool-2.5 {a worker that exits cleanly with no result, a garbled one, one of another run or one without times stops the pool} -setup pool_define -body {
    set found {}
    foreach {name code} {
        silent {exit 0}
        garbled {
            set channel [open [dict get $job result] w]
            puts $channel "token \{unclosed"
            close $channel
            exit 0
        }
        stale {
            set channel [open [dict get $job result] w]
            puts $channel [dict create token earlier-run model $model extraction {} lines {} times {}]
            close $channel
            exit 0
        }
        timeless {
            exec [info nameofexecutable] $real_worker [lindex $argv 0]
            set channel [open [dict get $job result] r]
            set result [read $channel]
            close $channel
            set channel [open [dict get $job result] w]
            puts $channel [dict remove $result times]
            close $channel
            exit 0
        }
    } {
        set ::subrix::commands::worker_program [pool_worker $name $code]
        lappend found [pool_scratch_text [pool_failure {::subrix::commands::run_models \
            [list [list npn13g2_nx1 [pool_job 1 [pool_stop_data 1]]]] 1}]]
    }
    set found
} -cleanup pool_reset -result {{subrix: model npn13g2_nx1: the worker exited cleanly but left no result file SCRATCH/build/work/typ/npn13g2_nx1/model_result.txt (log SCRATCH/build/work/typ/npn13g2_nx1/model_worker.log)} {subrix: model npn13g2_nx1: the worker's result file SCRATCH/build/work/typ/npn13g2_nx1/model_result.txt does not parse: the result is not a dict (log SCRATCH/build/work/typ/npn13g2_nx1/model_worker.log)} {subrix: model npn13g2_nx1: the worker's result file SCRATCH/build/work/typ/npn13g2_nx1/model_result.txt does not parse: the result carries token 'earlier-run' of another run, not 'pool-token' (log SCRATCH/build/work/typ/npn13g2_nx1/model_worker.log)} {subrix: model npn13g2_nx1: the worker's result file SCRATCH/build/work/typ/npn13g2_nx1/model_result.txt does not parse: the result lacks 'times' (log SCRATCH/build/work/typ/npn13g2_nx1/model_worker.log)}}

test pool-2.6 {a result from an earlier pool is never taken as this one's} -setup pool_define -body {
    set job [pool_job 1 [pool_stop_data 1]]
    ::subrix::commands::run_models [list [list npn13g2_nx1 $job]] 1
    set ::subrix::commands::worker_program [pool_worker silent_again {exit 0}]
    pool_scratch_text [pool_failure {::subrix::commands::run_models [list [list npn13g2_nx1 $job]] 1}]
} -cleanup pool_reset -result {subrix: model npn13g2_nx1: the worker exited cleanly but left no result file SCRATCH/build/work/typ/npn13g2_nx1/model_result.txt (log SCRATCH/build/work/typ/npn13g2_nx1/model_worker.log)}

test pool-2.7 {an ngspice run that fails in a worker stops the pool, names the model and the deck, and caches nothing} -setup {
    pool_define
    set corner_file [::subrix::kit::corner_lib ihp-sg13g2]
    set bad_header [pool_write [file join $pool_scratch netlists bad_header.sp] \
        "* Header with an instance of a subcircuit that does not exist\n.lib $corner_file hbt_typ\n.temp 27\nXstray stray_a stray_b no_such_subckt\n"]
} -body {
    set job [pool_job 10 [pool_network_data [pool_card 10]]]
    dict set job vars header $bad_header
    set message [pool_scratch_text [pool_failure {::subrix::commands::run_models [list [list npn13g2_nx10 $job]] 1}]]
    puts "pool tests: $message"
    set cache [file join $pool_scratch build cache]
    list [string match "subrix: model npn13g2_nx10: the worker exited with status 1: ngspice run of SCRATCH/build/run/*/deck.sp failed: *(log SCRATCH/build/work/typ/npn13g2_nx10/model_worker.log)" $message] \
        [llength [glob -nocomplain -directory $cache *]]
} -result {1 0}

test pool-2.8 {run_models refuses a bad job list before any worker starts} -setup pool_define -body {
    file delete -force [file join $pool_scratch build work typ]
    set job [pool_job 1 [pool_stop_data 1]]
    set lacking [dict remove $job memories]
    list [pool_failure {::subrix::commands::run_models {} 1}] \
        [pool_failure {::subrix::commands::run_models [list [list npn13g2_nx1 $lacking]] 1}] \
        [pool_failure {::subrix::commands::run_models [list [list npn13g2_nx10 $job]] 1}] \
        [pool_failure {::subrix::commands::run_models [list [list npn13g2_nx1 $job] [list npn13g2_nx1 $job]] 1}] \
        [pool_failure {::subrix::commands::run_models [list [list npn13g2_nx1 [dict set job colour red]]] 1}] \
        [glob -nocomplain -directory [file join $pool_scratch build work typ] *]
} -result {{subrix: run_models has no model to extract} {subrix: the model job lacks 'memories'} {subrix: run_models job of npn13g2_nx10 is for model npn13g2_nx1} {subrix: run_models model npn13g2_nx1 appears twice} {subrix: the model job holds unknown keys: colour} {}}

test pool-2.9 {the worker refuses a missing or garbled job file and exits with status 1} -body {
    set garbled [pool_write [file join $pool_scratch garbled_job.txt] "token \{half a job\n"]
    set found {}
    foreach path [list [file join $pool_scratch absent_job.txt] $garbled] {
        set status [catch {exec [info nameofexecutable] $pool_saved_worker $path 2>@1} output]
        lappend found $status [pool_scratch_text $output]
    }
    set found
} -match glob -result {1 {subrix: model job SCRATCH/absent_job.txt does not exist*} 1 {subrix: model job SCRATCH/garbled_job.txt does not parse: the model job is not a dict*}}

# Give a good result of the stopping model with one entry set
proc pool_result_with {args} {
    set result [dict create token pool-token model npn13g2_nx1 lines {} \
        extraction [dict create status nonphysical reason {cycle 1: Rsux = -1333.3 (Rsux <= 0)} \
            cycles [list [dict create cycle 1 status nonphysical parameters [dict create Rsux -1333.3]]] \
            least_rsux -1333.3 converged 0] \
        times [dict create method_cpu_s 0.25 process_cpu_s 0.5 ngspice_s 0.002 decks 1 simulated 0 wall_s 0.5]]
    if {[llength $args] > 0} {
        dict set result {*}$args
    }
    return $result
}

# Check a result and give the reason it was refused, or ok
proc pool_result_check {result} {
    if {[catch {::subrix::commands::check_result $result pool-token npn13g2_nx1} message]} {
        return $message
    }
    return ok
}

test pool-2.10 {check_result takes a good stop and refuses each garbled part} -body {
    list [pool_result_check [pool_result_with]] \
        [pool_result_check [pool_result_with model npn13g2_nx10]] \
        [pool_result_check [pool_result_with extraction status lost]] \
        [pool_result_check [pool_result_with extraction least_rsux NaN]] \
        [pool_result_check [pool_result_with extraction cycles {}]] \
        [pool_result_check [pool_result_with extraction status ok]] \
        [pool_result_check [pool_result_with times ngspice_s -0.002]] \
        [pool_result_check [pool_result_with times wall_s Inf]] \
        [pool_result_check [pool_result_with times decks 0]] \
        [pool_result_check [pool_result_with times decks 1.5]] \
        [pool_result_check [pool_result_with times simulated 2]] \
        [pool_result_check [pool_result_with lines "\{"]]
} -result {ok {subrix: the result is for model 'npn13g2_nx10'} {subrix: the extraction has no status of ok, failed or nonphysical} {subrix: the extraction's least Rsux is not a number} {subrix: the extraction result holds no cycle log} {subrix: the extracted cjs is not a finite number} {subrix: the run time ngspice_s is not a number of 0 or more} {subrix: the run time wall_s is not a number of 0 or more} {subrix: the result counts 0 simulated of 0 decks} {subrix: the run time decks is not a whole number} {subrix: the result counts 2 simulated of 1 decks} {subrix: the result's lines are not a list}}

test pool-2.11 {check_job refuses a job whose model, nx and device disagree, or whose parts are not dicts} -setup pool_define -body {
    set job [pool_job 1 [pool_stop_data 1]]
    list [pool_failure {::subrix::commands::check_job [dict replace $job nx 2]}] \
        [pool_failure {::subrix::commands::check_job [dict replace $job vars "\{"]}] \
        [pool_failure {::subrix::commands::check_job [dict replace $job bench hot]}] \
        [pool_failure {::subrix::commands::check_job [dict replace $job kit_simulated yes]}] \
        [::subrix::commands::check_job $job]
} -result {{subrix: the model job names npn13g2_nx1, not a model of npn13g2 at Nx 2} {subrix: the model job's vars is not a dict} {subrix: the model job lacks the definition of its device or its bench} {subrix: the model job's kit_simulated 'yes' is not 0 or 1} {}}

test pool-2.12 {check_job refuses a job without each memory of the kit's files or with a garbled one} -setup pool_define -body {
    set job [pool_job 1 [pool_stop_data 1]]
    set found {}
    foreach key {digests includes versions parses} {
        set memories [dict get $job memories]
        lappend found [pool_failure {::subrix::commands::check_job [dict replace $job memories [dict remove $memories $key]]}] \
            [pool_failure {::subrix::commands::check_job [dict replace $job memories [dict replace $memories $key "\{"]]}]
    }
    lappend found [pool_failure {::subrix::commands::check_job [dict replace $job memories "\{"]}] \
        [::subrix::commands::check_job [dict replace $job memories [dict create digests {} includes {} versions {} parses {}]]]
} -result {{subrix: the model job's memories lack 'digests'} {subrix: the model job's memory of digests is not a dict}\
    {subrix: the model job's memories lack 'includes'} {subrix: the model job's memory of includes is not a dict}\
    {subrix: the model job's memories lack 'versions'} {subrix: the model job's memory of versions is not a dict}\
    {subrix: the model job's memories lack 'parses'} {subrix: the model job's memory of parses is not a dict}\
    {subrix: the model job's memories is not a dict} {}}

puts "pool tests: figures of models that stopped"

# Set the results of a device whose two models stopped
#
# Each model stopped at cycle 1 with its own negative Rsux and Ctot error.
proc pool_stopped_state {order rsux ctot} {
    set models {}
    foreach nx $order {
        set extraction [dict create status nonphysical reason "cycle 1: Rsux = [dict get $rsux $nx] (Rsux <= 0)" \
            cycles [list [dict create cycle 1 status nonphysical parameters [dict create Rsux [dict get $rsux $nx]]]] \
            least_rsux [dict get $rsux $nx] converged 0]
        dict set models npn13g2_nx$nx [dict create nx $nx library 1 ctot_error [dict get $ctot $nx] \
            extraction $extraction]
    }
    pool_reset
    dict set ::subrix::commands::results npn13g2 [dict create temperature 27 leak_worst 7e-14 models $models]
}

test pool-3.1 {stopped models still give cold_leak, ctot_card and the least Rsux by value, in both orders} -body {
    set found {}
    foreach order {{1 10} {10 1}} {
        foreach {rsux ctot} {{1 -3560.5 10 -980.25} {1 0.5 10 0.25} {1 -980.25 10 -3560.5} {1 0.25 10 0.5}} {
            pool_stopped_state $order $rsux $ctot
            ::subrix::commands::extraction_figures npn13g2
            lappend found [dict get $::subrix::commands::figures ctot_card_err_pct] \
                [dict get $::subrix::commands::figures rsux_min_ohm] \
                [dict exists $::subrix::commands::figures model_misfit_rms] \
                [dict exists $::subrix::commands::figures card_param_err_pct]
        }
    }
    set found
} -match glob -output "*rsux_min_ohm = -3560.5*model_misfit has no value: library model npn13g2_nx*" -result {0.5 -3560.5 0 0 0.5 -3560.5 0 0 0.5 -3560.5 0 0 0.5 -3560.5 0 0}

test pool-3.2 {extraction_figures prints the figures in a fixed order after the model lines} -body {
    pool_stopped_state {10 1} {1 -3560.5 10 -980.25} {1 0.5 10 0.25}
    ::subrix::commands::extraction_figures npn13g2
} -output "cold_leak_na = 7e-05\nctot_card_err_pct = 0.5\nrsux_min_ohm = -3560.5\nsubrix: model_misfit has no value: library model npn13g2_nx10 ran no full-model simulation\nsubrix: card_params has no value: library model npn13g2_nx10 was not extracted\n" -result {}

puts "pool tests: char_substrate with a crashing worker"

test pool-4.1 {a crashed worker stops char_substrate, names its model and leaves nothing of the run} -setup {
    pool_define
    set ::subrix::commands::vars [dict replace $::subrix::commands::vars pending {}]
    set ::subrix::commands::worker_program [pool_worker crash_nx1 {
        if {$model eq "npn13g2_nx1"} {
            puts stderr "subrix: planted crash of $model"
            exit 1
        }
    }]
    dict set ::subrix::commands::results npn13g2 [dict create models {earlier run}]
} -body {
    set message [pool_scratch_text [pool_failure {char_substrate npn13g2 -bench cold}]]
    set other [file join $pool_scratch build work typ npn13g2_nx10 model_result.txt]
    list $message [dict exists $::subrix::commands::results npn13g2] \
        [dict keys $::subrix::commands::figures] [file isfile $other] \
        [pool_failure {write_device npn13g2 [file join $::pool_scratch models]}]
} -cleanup pool_reset -result {{subrix: char_substrate: model npn13g2_nx1: the worker exited with status 1: planted crash of npn13g2_nx1 (log SCRATCH/build/work/typ/npn13g2_nx1/model_worker.log)} 0 {} 1 {subrix: write_device: device 'npn13g2' has not been characterised}}

puts "pool tests: real runs at Nx 1 and 10 through flows"

set pool_runs [file join $pool_scratch runs]
set pool_build [file join $pool_scratch real_build]
file delete -force $pool_build

# Run a flow through bin/subrix and keep its output and results
#
# Gives a dict with status, output (the lines) and results.
proc pool_flow {name jobs geometries} {
    set folder [file join $::pool_runs $name]
    file mkdir $folder
    set lines [list "# Pool test flow $name" \
        [list set_var build $::pool_build] \
        [list set_var pending {}] \
        [list set_var jobs $jobs] \
        "set_var kit ihp-sg13g2" \
        "set_var corner typ" \
        "set_var temperature 27" \
        [list define_device npn13g2 -subckt npn13G2 -geometry [list Nx $geometries]] \
        [list define_bench cold -vbe 0 -vsc $::pool_biases -fstart 1e8 -fstop 1e11 -ppd 20] \
        "char_substrate npn13g2 -bench cold -basis y11_jimy12" \
        "set channel \[open [list [file join $folder results.txt]] w\]" \
        {puts $channel $::subrix::commands::results} \
        {close $channel} \
        [list report_substrate npn13g2 [file join $folder report]]]
    set flow [pool_write [file join $folder flow.tcl] "[join $lines \n]\n"]
    set here [pwd]
    cd $::project_root
    try {
        set started [clock milliseconds]
        set status [catch {exec [info nameofexecutable] bin/subrix $flow 2>@1} output]
        puts "pool tests: flow $name with jobs '$jobs' at Nx $geometries took\
            [expr {([clock milliseconds] - $started) / 1000.0}] s and ended with status $status"
    } finally {
        cd $here
    }
    set results {}
    if {[file isfile [file join $folder results.txt]]} {
        set results [pool_read [file join $folder results.txt]]
    }
    return [dict create status $status output [split $output \n] results $results \
        report [expr {[file isfile [file join $folder report typ.md]] ? [pool_read [file join $folder report typ.md]] : {}}]]
}

# Drop the lines that name the worker count
proc pool_common_lines {lines} {
    return [lsearch -all -inline -not -regexp $lines {^subrix: (extracting [0-9]+ models on|wrote |set jobs to )}]
}

# Give the lines of one model
proc pool_model_lines {lines name} {
    return [lsearch -all -inline -glob $lines "subrix: $name: *"]
}

# Give the digests of the package files
proc pool_package_digests {} {
    return [exec sha256sum {*}[lsort [glob -directory [file join $::project_root lib subrix] *.tcl]]]
}

set pool_package_before [pool_package_digests]
set pool_serial [pool_flow serial 1 {1 10}]
set pool_parallel [pool_flow parallel {} {1 10}]
set pool_reversed [pool_flow reversed 3 {10 1}]
set pool_package_after [pool_package_digests]

test pool-5.1 {every flow completes on the same package files} -body {
    list [dict get $pool_serial status] [dict get $pool_parallel status] [dict get $pool_reversed status] \
        [expr {$pool_package_before eq $pool_package_after ? "unchanged" : "package files changed between the flows"}]
} -result {0 0 0 unchanged}

test pool-5.2 {the parallel pool gives the extraction of jobs 1 to the last digit} -body {
    set found {}
    foreach name {npn13g2_nx1 npn13g2_nx10} {
        set serial [dict get $pool_serial results npn13g2 models $name extraction]
        foreach run [list $pool_parallel $pool_reversed] {
            set other [dict get $run results npn13g2 models $name extraction]
            lappend found [expr {$serial eq $other}] \
                [expr {[dict get $serial parameters] eq [dict get $other parameters]}]
        }
    }
    puts "pool tests: Nx = 1 settled at [dict get $pool_serial results npn13g2 models npn13g2_nx1 extraction parameters]"
    set found
} -result {1 1 1 1 1 1 1 1}

test pool-5.3 {the parallel run prints the lines and figures of jobs 1, and the share it used} -body {
    lassign [::subrix::commands::worker_share [::subrix::deck::processor_count] 2] workers share
    list [expr {[pool_common_lines [dict get $pool_serial output]] eq [pool_common_lines [dict get $pool_parallel output]]}] \
        [expr {"subrix: extracting 2 models on 1 worker at once, each with up to 1 ngspice run at once (jobs 1)" in [dict get $pool_serial output]}] \
        [expr {"subrix: extracting 2 models on [::subrix::write::counted $workers worker] at once, each with up to [::subrix::write::counted $share {ngspice run}] at once (jobs [::subrix::deck::processor_count])" in [dict get $pool_parallel output]}]
} -result {1 1 1}

test pool-5.4 {the lines follow the geometry list, and every model line comes before the first figure} -body {
    set found {}
    foreach run [list $pool_serial $pool_reversed] {
        set lines [dict get $run output]
        set lines [lrange $lines [lsearch -glob $lines "subrix: extracting 2 models on *"] \
            [lsearch -regexp $lines {^\S+ = \S+$}]-1]
        set nx1 [lsearch -all -glob $lines "subrix: npn13g2_nx1: *"]
        set nx10 [lsearch -all -glob $lines "subrix: npn13g2_nx10: *"]
        lappend found [expr {[lindex $nx1 end] < [lindex $nx10 0] ? "nx1 first" : [lindex $nx10 end] < [lindex $nx1 0] ? "nx10 first" : "mixed"}]
    }
    set figure_lines {}
    foreach run [list $pool_serial $pool_parallel $pool_reversed] {
        set lines [dict get $run output]
        set first_figure [lsearch -regexp $lines {^\S+ = \S+$}]
        set last_model [lindex [lsearch -all -regexp $lines {^subrix: npn13g2_nx[0-9]+: (cjs|extraction stopped)}] end]
        lappend found [expr {$last_model < $first_figure}]
        lappend figure_lines [lsearch -all -inline -regexp $lines {^\S+ = \S+$}]
    }
    lappend found [expr {[lindex $figure_lines 0] eq [lindex $figure_lines 1]}] \
        [expr {[lindex $figure_lines 0] eq [lindex $figure_lines 2]}] [llength [lindex $figure_lines 0]]
} -result {{nx1 first} {nx10 first} 1 1 1 1 1 5}

test pool-5.5 {a model's lines read the same whatever the order and the worker count} -body {
    set found {}
    foreach name {npn13g2_nx1 npn13g2_nx10} {
        set serial [pool_model_lines [dict get $pool_serial output] $name]
        lappend found [expr {[llength $serial] > 10}] \
            [expr {$serial eq [pool_model_lines [dict get $pool_reversed output] $name]}]
    }
    set found
} -result {1 1 1 1}

test pool-5.6 {the fresh run simulates every deck it uses, its kit run and each trial card} -body {
    set found {}
    foreach nx {1 10} {
        set times [dict get $pool_serial results npn13g2 models npn13g2_nx$nx times]
        set cards [llength [glob -nocomplain -directory [file join $pool_build work typ npn13g2_nx$nx] trial_*.sp]]
        puts "pool tests: Nx = $nx used [dict get $times decks] decks for $cards trial cards,\
            Tcl [dict get $times method_cpu_s] s, ngspice [dict get $times ngspice_s] s"
        lappend found [expr {[dict get $times decks] == $cards + 1}] \
            [expr {[dict get $times simulated] == [dict get $times decks]}] \
            [expr {[dict get $times ngspice_s] > 0}] [expr {[dict get $times method_cpu_s] > 0}] \
            [expr {[dict get $times process_cpu_s] >= [dict get $times method_cpu_s]}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

test pool-5.7 {a warm run reads back the ngspice times that the fresh run recorded} -body {
    set found {}
    foreach nx {1 10} {
        set fresh [dict get $pool_serial results npn13g2 models npn13g2_nx$nx times]
        foreach run [list $pool_parallel $pool_reversed] {
            set warm [dict get $run results npn13g2 models npn13g2_nx$nx times]
            lappend found [expr {[dict get $warm ngspice_s] == [dict get $fresh ngspice_s]}] \
                [expr {[dict get $warm decks] == [dict get $fresh decks]}] [dict get $warm simulated]
        }
    }
    set found
} -result {1 1 0 1 1 0 1 1 0 1 1 0}

test pool-5.8 {the report's run time section names the run and gives each model's times} -body {
    set text [dict get $pool_serial report]
    set section [string range $text [string first "## Run time" $text] end]
    set timing [dict get $pool_serial results npn13g2 timing]
    list [string match "*| command | `bin/subrix *serial/flow.tcl` |*" $section] \
        [string match "*| build folder | $pool_build |*" $section] \
        [string match "*| workers | 1 worker at once, each with up to 1 ngspice run at once (jobs 1) |*" $section] \
        [string match "*| nproc | [::subrix::deck::processor_count] |*" $section] \
        [regexp -line {^\| npn13g2_nx1 \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9]+ \([0-9]+\) \| [0-9.e+-]+ \| [0-9.]+ \|$} $section] \
        [regexp -line {^\| npn13g2_nx10 \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9]+ \([0-9]+\) \| [0-9.e+-]+ \| [0-9.]+ \|$} $section] \
        [string match "*| speed-up, the models' times over the wall time | *" $section] \
        [expr {[dict get $timing wall_s] > 0}]
} -result {1 1 1 1 1 1 1 1}

# Read the reference parameters of one model
#
# The file is the params.csv that write_device wrote in make models at
# commit 11e9a0f, before the method's inner tolerances were loosened.
proc pool_reference {name} {
    set path [file join $::project_root tests cases method_reference params_11e9a0f.csv]
    set lines [lsearch -all -inline -not -glob [split [string trim [pool_read $path]] \n] {#*}]
    set header [split [lindex $lines 0] ,]
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach key $header value [split $line ,] {
            dict set row $key $value
        }
        if {[dict get $row model] eq $name} {
            return $row
        }
    }
    error "no reference row for $name in $path"
}

test pool-5.9 {the extraction stays within 0.01 % of the parameters before the speed-up} -body {
    set found {}
    foreach name {npn13g2_nx1 npn13g2_nx10} {
        set parameters [dict get $pool_serial results npn13g2 models $name extraction parameters]
        set reference [pool_reference $name]
        set worst 0.0
        set worst_key {}
        foreach key {cjs vds zs Rsu Csu} {
            set before [dict get $reference ${key}_extracted]
            set error [expr {abs([dict get $parameters $key] / $before - 1.0)}]
            if {$error > $worst || $worst_key eq {}} {
                set worst $error
                set worst_key $key
            }
        }

        # Measure Cscp against cjs, because both runs put it at 0
        set cscp_error [expr {abs([dict get $parameters Cscp] - [dict get $reference Cscp_extracted])
            / [dict get $reference cjs_extracted]}]
        puts "pool tests: $name worst change [format %.3g $worst] on $worst_key, Cscp [format %.3g $cscp_error] of cjs"
        lappend found [expr {$worst <= 1e-4}] [expr {$cscp_error <= 1e-4}]
    }
    set found
} -result {1 1 1 1}

# Leave the command state as the package sets it up
set ::subrix::commands::worker_program $pool_saved_worker
set ::subrix::commands::vars $::subrix::commands::defaults
set ::subrix::commands::devices {}
set ::subrix::commands::benches {}
set ::subrix::commands::results {}
set ::subrix::commands::figures {}

# Remove the scratch folder
file delete -force $pool_scratch

cleanupTests
